* loop bench: settling run, oscillator and dividers fitted at the corner
** by hand: give each braced field a value as farq/benches/loop.py does, and include a
** corner's header.spice and its cells.spice below the title
** The oscillator is its excess phase against the target, integrated on a 1 F node, with
** the gain measured at this corner. The dividers are an exact divide-by-16 of the total
** phase, whose fb edge is shaped by a tanh and driven through 100 ohm.
** Keep the step field short (the bench gives 10 ps). ngspice cannot foresee the fb
** source's edges, and a longer step runs across them.
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
ven en 0 {vdd}
* hold resets the phase detector at the start
vhold hold 0 pwl(0 {vdd} {hold_end} {vdd} {hold_released} 0)
vref ref_source 0 {reference}
rref ref_source ref 50
* transistor blocks
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2
+ ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias
xpfd ref fb hold 0 up upb dn dnb slip vdd 0 pfd
xcp up upb dn dnb hold hi 0 ib_cp vctrl vdd 0 cp
xlpf vctrl vtune 0 lpf
cslip slip 0 10f
* fitted oscillator and dividers
cvar vtune 0 {capacitance}
bphase 0 phase i = (time > 0 ? 1 : 0) * {gain} * (v(vtune) - {preset})
cphase phase 0 1
rphase phase 0 1e12
bfb fb_source 0 v = {vdd} / 2 * (1 + tanh({sharpness} * sin(2 * pi * (({target} * time + v(phase)) / 16 - {phase0}))))
rfb fb_source fb 100
cfb fb 0 10f
.ic v(phase)=0 {initial}
.options method=trap
.save v(ref) v(fb) v(phase) v(vctrl) v(vtune) v(up) v(dn) i(vdd)
.control
set num_threads=1
tran 1p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {trace} v(ref) v(fb) v(phase) v(vctrl) v(vtune) v(up) v(dn) i(vdd)
let stop_time = time[length(time) - 1]
print stop_time
quit
.endc
