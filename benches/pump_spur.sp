pump ripple at lock
** by hand: put the sections of benches/pump_common.sp in place of {bias}, {pump} and
** {clocks}, give each braced field a value as farq/benches/pump.py does, and include a
** corner's header.spice and its cells.spice below the title
{bias}
{pump}
vclr slip_clr 0 0
vhold_src hold 0 0
xlpf vctrl vtune vss lpf
** a 0.53 pF plate stands in for the varactor on vtune
xvaractor vtune vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
* a bench switch holds vctrl at vdd/2 for the first cycles, then lets the filter float
vset vset 0 {vdd/2}
vgate gate 0 pwl(0 1 {release}n 1 {released}n 0)
sset vctrl vset gate 0 benchswitch
.model benchswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12
{clocks}
** The pump, phase detector and bias make a deck large enough for KLU, which takes two
** thirds to three quarters of the CPU time. The figures agree to five digits, except the
** vctrl path's conductance and capacitance, a difference of small charges, within 0.2 %.
.options klu
.save v(vtune) v(vctrl) v(ref)
.control
set num_threads=1
tran 2p {stop}n 0 10p
set wr_singlescale
set wr_vecnames
wrdata spur.txt v(vtune) v(vctrl) v(ref)
echo "spur_done = 1"
.endc

