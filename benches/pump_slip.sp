pump slip flag
** by hand: put the sections of benches/pump_common.sp in place of {bias}, {pump} and
** {clocks}, give each braced field a value as farq/benches/pump.py does, and include a
** corner's header.spice and its cells.spice below the title
{bias}
{pump}
vpin vctrl 0 {vdd/2}
vhold_src hold 0 pwl(0 {vdd} {hold_end}n {vdd} {hold_released}n 0)
vclr slip_clr 0 pwl(0 {vdd} {clear_end}n {vdd} {clear_released}n 0 {clear_again}n 0 {clear_set}n {vdd} {clear_again_end}n {vdd} {clear_again_released}n 0)
{clocks}
.options klu
.save v(slip) v(ref) v(fb) v(xpfd.upany) v(xpfd.dnany)
.control
set num_threads=1
tran 5p {stop}n 0 50p
meas tran lock_first max v(slip) from={lock_from}n to={lock_to}n
meas tran lag_set find v(slip) at={lag_at}n
meas tran lock_again max v(slip) from={again_from}n to={again_to}n
meas tran lead_set find v(slip) at={lead_at}n
meas tran lag_clear trig v(fb) val={half} rise=3 targ v(xpfd.upany) val={half} rise=3
meas tran lead_clear trig v(ref) val={half} rise=3 targ v(xpfd.dnany) val={half} rise=3
echo "lock_first = $&lock_first"
echo "lag_set = $&lag_set"
echo "lock_again = $&lock_again"
echo "lead_set = $&lead_set"
echo "lag_clear = $&lag_clear"
echo "lead_clear = $&lead_clear"
.endc

