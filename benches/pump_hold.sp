pump hold drift
** by hand: put the sections of benches/pump_common.sp in place of {bias}, {pump} and
** {clocks}, give each braced field a value as farq/benches/pump.py does, and include a
** corner's header.spice and its cells.spice below the title
{bias}
{pump}
vclr slip_clr 0 0
vhold_src hold 0 {vdd}
xlpf vctrl vtune vss lpf
** a 0.53 pF plate stands in for the varactor on vtune
xvaractor vtune vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
{clocks}
.save v(vctrl)
.option reltol=2e-3 trtol=20
.options klu
.control
set num_threads=1
tran 10p {stop}n 0 1n
let start = v(vctrl)[0]
let drift = vecmax(abs(v(vctrl) - start))
echo "hold_start = $&start"
echo "hold_drift = $&drift"
.endc

