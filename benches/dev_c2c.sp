* cml2cmos at 2 GHz: duty, delay, current, skew and duty step per code
** development deck of the converter, which no bench runs: include a corner's header.spice
** and its cells.spice below the title

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* bench reference current, as the bias cell sources it into ib
iib vdd ib 20u

* divider-like cml source: 0.4 V single-ended swing below vdd, 60 ps edges,
* 400 ohm loads and 15 fF of divider output capacitance on each side
vsp sp 0 pulse({vdd} {vdd-0.4} 0 60p 60p 190p 500p)
vsn sn 0 pulse({vdd-0.4} {vdd} 0 60p 60p 190p 500p)
rsp sp inp 400
rsn sn inn 400
csp inp 0 15f
csn inn 0 15f

* trim codes, mid code 10000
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

* next stage: 50 fF of sampling switch and wire
cload out 0 50f

.control
set num_threads=1

* 1 ps steps, since one skew step is about 0.6 ps

* mid codes
tran 1p 9n
let vd = v(inp) - v(inn)
let half = v(vdd)[0] / 2
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"
meas tran tin when vd=0 rise=1 td=6n
set tin = "$&tin"
meas tran tr1 when v(out)=$half rise=1 td=$tin
set tr1 = "$&tr1"
meas tran tr5 when v(out)=$half rise=5 td=$tin
meas tran tr2 when v(out)=$half rise=2 td=$tin
meas tran tr3 when v(out)=$half rise=3 td=$tin
meas tran tr4 when v(out)=$half rise=4 td=$tin
meas tran tf1 when v(out)=$half fall=1 td=$tr1
meas tran tf2 when v(out)=$half fall=2 td=$tr1
meas tran tf3 when v(out)=$half fall=3 td=$tr1
meas tran tf4 when v(out)=$half fall=4 td=$tr1
meas tran isup avg i(vdd) from=$tr1 to=$&tr5
let duty = 100 * (tf1 + tf2 + tf3 + tf4 - tr1 - tr2 - tr3 - tr4) / (tr5 - tr1)
let delay = 1e12 * (tr1 - tin)
let current = -1e3 * isup
let period = 1e12 * (tr5 - tr1) / 4
set duty_mid = "$&duty"
set delay_mid = "$&delay"
set current_mid = "$&current"
set period_mid = "$&period"

* skew code 00000
alter vs4 dc=0
tran 1p 9n
let vd = v(inp) - v(inn)
let half = v(vdd)[0] / 2
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"
meas tran tin when vd=0 rise=1 td=6n
set tin = "$&tin"
meas tran tr1 when v(out)=$half rise=1 td=$tin
set tr1 = "$&tr1"
meas tran tr5 when v(out)=$half rise=5 td=$tin
meas tran tr2 when v(out)=$half rise=2 td=$tin
meas tran tr3 when v(out)=$half rise=3 td=$tin
meas tran tr4 when v(out)=$half rise=4 td=$tin
meas tran tf1 when v(out)=$half fall=1 td=$tr1
meas tran tf2 when v(out)=$half fall=2 td=$tr1
meas tran tf3 when v(out)=$half fall=3 td=$tr1
meas tran tf4 when v(out)=$half fall=4 td=$tr1
meas tran isup avg i(vdd) from=$tr1 to=$&tr5
let duty = 100 * (tf1 + tf2 + tf3 + tf4 - tr1 - tr2 - tr3 - tr4) / (tr5 - tr1)
let delay = 1e12 * (tr1 - tin)
let current = -1e3 * isup
let period = 1e12 * (tr5 - tr1) / 4
set duty_s00 = "$&duty"
set delay_s00 = "$&delay"
set current_s00 = "$&current"
set period_s00 = "$&period"

* skew code 11111
alter vs0 dc=$supply
alter vs1 dc=$supply
alter vs2 dc=$supply
alter vs3 dc=$supply
alter vs4 dc=$supply
tran 1p 9n
let vd = v(inp) - v(inn)
let half = v(vdd)[0] / 2
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"
meas tran tin when vd=0 rise=1 td=6n
set tin = "$&tin"
meas tran tr1 when v(out)=$half rise=1 td=$tin
set tr1 = "$&tr1"
meas tran tr5 when v(out)=$half rise=5 td=$tin
meas tran tr2 when v(out)=$half rise=2 td=$tin
meas tran tr3 when v(out)=$half rise=3 td=$tin
meas tran tr4 when v(out)=$half rise=4 td=$tin
meas tran tf1 when v(out)=$half fall=1 td=$tr1
meas tran tf2 when v(out)=$half fall=2 td=$tr1
meas tran tf3 when v(out)=$half fall=3 td=$tr1
meas tran tf4 when v(out)=$half fall=4 td=$tr1
meas tran isup avg i(vdd) from=$tr1 to=$&tr5
let duty = 100 * (tf1 + tf2 + tf3 + tf4 - tr1 - tr2 - tr3 - tr4) / (tr5 - tr1)
let delay = 1e12 * (tr1 - tin)
let current = -1e3 * isup
let period = 1e12 * (tr5 - tr1) / 4
set duty_s31 = "$&duty"
set delay_s31 = "$&delay"
set current_s31 = "$&current"
set period_s31 = "$&period"

* duty code 00000
alter vs0 dc=0
alter vs1 dc=0
alter vs2 dc=0
alter vs3 dc=0
alter vd4 dc=0
tran 1p 9n
let vd = v(inp) - v(inn)
let half = v(vdd)[0] / 2
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"
meas tran tin when vd=0 rise=1 td=6n
set tin = "$&tin"
meas tran tr1 when v(out)=$half rise=1 td=$tin
set tr1 = "$&tr1"
meas tran tr5 when v(out)=$half rise=5 td=$tin
meas tran tr2 when v(out)=$half rise=2 td=$tin
meas tran tr3 when v(out)=$half rise=3 td=$tin
meas tran tr4 when v(out)=$half rise=4 td=$tin
meas tran tf1 when v(out)=$half fall=1 td=$tr1
meas tran tf2 when v(out)=$half fall=2 td=$tr1
meas tran tf3 when v(out)=$half fall=3 td=$tr1
meas tran tf4 when v(out)=$half fall=4 td=$tr1
meas tran isup avg i(vdd) from=$tr1 to=$&tr5
let duty = 100 * (tf1 + tf2 + tf3 + tf4 - tr1 - tr2 - tr3 - tr4) / (tr5 - tr1)
let delay = 1e12 * (tr1 - tin)
let current = -1e3 * isup
let period = 1e12 * (tr5 - tr1) / 4
set duty_d00 = "$&duty"
set delay_d00 = "$&delay"
set current_d00 = "$&current"
set period_d00 = "$&period"

* duty code 11111
alter vd0 dc=$supply
alter vd1 dc=$supply
alter vd2 dc=$supply
alter vd3 dc=$supply
alter vd4 dc=$supply
tran 1p 9n
let vd = v(inp) - v(inn)
let half = v(vdd)[0] / 2
set half = "$&half"
let supply = v(vdd)[0]
set supply = "$&supply"
meas tran tin when vd=0 rise=1 td=6n
set tin = "$&tin"
meas tran tr1 when v(out)=$half rise=1 td=$tin
set tr1 = "$&tr1"
meas tran tr5 when v(out)=$half rise=5 td=$tin
meas tran tr2 when v(out)=$half rise=2 td=$tin
meas tran tr3 when v(out)=$half rise=3 td=$tin
meas tran tr4 when v(out)=$half rise=4 td=$tin
meas tran tf1 when v(out)=$half fall=1 td=$tr1
meas tran tf2 when v(out)=$half fall=2 td=$tr1
meas tran tf3 when v(out)=$half fall=3 td=$tr1
meas tran tf4 when v(out)=$half fall=4 td=$tr1
meas tran isup avg i(vdd) from=$tr1 to=$&tr5
let duty = 100 * (tf1 + tf2 + tf3 + tf4 - tr1 - tr2 - tr3 - tr4) / (tr5 - tr1)
let delay = 1e12 * (tr1 - tin)
let current = -1e3 * isup
let period = 1e12 * (tr5 - tr1) / 4
set duty_d31 = "$&duty"
set delay_d31 = "$&delay"
set current_d31 = "$&current"
set period_d31 = "$&period"

echo "duty_pct = $duty_mid"
echo "delay_ps = $delay_mid"
echo "current_ma = $current_mid"
echo "period_ps = $period_mid"
let skew_step = ($delay_s31 - $delay_s00) / 31
let skew_step_deg = 360 * skew_step / $period_mid
let duty_step = ($duty_d31 - $duty_d00) / 31
echo "skew_step_ps = $&skew_step"
echo "skew_step_deg = $&skew_step_deg"
echo "skew_range_ps = $delay_s00 $delay_s31"
echo "duty_step_pct = $&duty_step"
echo "duty_range_pct = $duty_d00 $duty_d31"
echo "duty_at_skew_ends_pct = $duty_s00 $duty_s31"
.endc
