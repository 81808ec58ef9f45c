pump ripple at lock
** by hand: give each braced field a value as farq/benches/pump.py does, and include a
** corner's header.spice and its cells.spice below the title
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3
+ ib_c2cfb ib_qdet vdd vss bias
** each unused bias output sinks into a diode like its own block's
xload0 ib_mmd1 ib_mmd1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload1 ib_mmd2 ib_mmd2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload2 ib_mmd3 ib_mmd3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload3 ib_ret ib_ret vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload4 ib_c2c0 ib_c2c0 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload5 ib_c2c1 ib_c2c1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload6 ib_c2c2 ib_c2c2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload7 ib_c2c3 ib_c2c3 vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload8 ib_c2cfb ib_c2cfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload9 ib_qdet ib_qdet vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xvload ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xpfd ref fb hold slip_clr up upb dn dnb slip vdd vss pfd
xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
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
vref ref_src 0 {ref_clock}
rref ref_src ref_in 100
xref1 ref_in vss vss vdd vdd ref_mid sky130_fd_sc_hd__inv_2
xref2 ref_mid vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
vfb fb_src 0 {fb_clock}
rfb fb_src fb_in 100
xfb1 fb_in vss vss vdd vdd fb_mid sky130_fd_sc_hd__inv_2
xfb2 fb_mid vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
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

