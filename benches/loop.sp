* loop bench: {run}
** by hand: give each braced field a value as farq/benches/loop.py does, and include a
** corner's header.spice, its cells.spice, netlist/coil.spice, netlist/mmd.spice and
** netlist/farq.spice below the title (netlist/farq_behav.spice alone for the
** behavioural loop)
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
ven en 0 {vdd}
* hold resets the phase detector at the start
vhold hold 0 pwl(0 {vdd} {hold_end} {vdd} {hold_released} 0)
vref ref_source 0 {reference}
vclk clk_source 0 {clock}
rref ref_source ref 50
rclk clk_source clk 50
x1 ref en hold 0 hi 0 {b0} {b1} {b2} 0 0 0
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 hi 0 0 0 0 hi
+ 0 0 0 0 clk
+ ck0 ck90 ck180 ck270 fb slip det vdd 0 farq
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
cfb fb 0 10f
cslip slip 0 10f
cdet det 0 10f
* start-up kick, gone after 60 ps
ikick 0 x1.tp pulse(0 100u 0 10p 10p 40p)
.ic {initial}
.options {options}
.save v(ref) v(fb) v(x1.tp) v(x1.tn) v(x1.vctrl) v(x1.vtune) v(x1.up) v(x1.dn) i(vdd)
.control
set num_threads=1
{early_stop}
tran 1p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {trace} v(ref) v(fb) v(x1.tp) v(x1.tn) v(x1.vctrl) v(x1.vtune) v(x1.up) v(x1.dn) i(vdd)
let stop_time = time[length(time) - 1]
print stop_time
quit
.endc
