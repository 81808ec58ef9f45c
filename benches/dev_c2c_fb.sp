* cml2cmos on the feedback path: 250 MHz retimer pulses, mid codes, then disabled with the bias off
** development deck of the feedback converter, which no bench runs: include a corner's
** header.spice and its cells.spice below the title

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* bench reference current, as the bias cell sources it into ib
iib vdd ib 20u

* retimer-like cml pulse: one 2 GHz period high in every 4 ns, 400 ohm loads
vsp sp 0 pulse({vdd-0.4} {vdd} 1n 60p 60p 440p 4n)
vsn sn 0 pulse({vdd} {vdd-0.4} 1n 60p 60p 440p 4n)
rsp sp inp 400
rsn sn inn 400
csp inp 0 15f
csn inn 0 15f

vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 {vdd}

xdut inp inn s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 en ib out vdd vss cml2cmos

* pfd input and wire
cload out 0 10f

.control
set num_threads=1
tran 1p 14n
let vd = v(inp) - v(inn)
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran tin when vd=0 rise=3
meas tran tout when v(out)=$half rise=3
meas tran tin_fall when vd=0 fall=3
meas tran tout_fall when v(out)=$half fall=3
let delay = 1e12 * (tout - tin)
let width = 1e12 * (tout_fall - tout)
let width_in = 1e12 * (tin_fall - tin)
echo "fb_delay_ps = $&delay"
echo "fb_width_ps = $&width"
echo "fb_input_width_ps = $&width_in"

alter ven dc=0
alter iib dc=0
op
let off = -1e6 * i(vdd)
echo "disabled_current_ua = $&off"
print v(out)
.endc
