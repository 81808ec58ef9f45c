* model: phase flops clocked through the bench drive
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3
+ ib_c2cfb ib_qdet vdd vss bias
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
vhold hold 0 0
bsense_pfd_ref s_pfd_ref 0 v = v(xpfd.xup.a_27_47)
bsense_pfd_fb s_pfd_fb 0 v = v(xpfd.xdn.a_27_47)
vpin vctrl 0 {vctrl}
vref ref_src 0 {ref_clock}
rref ref_src ref_in 100
xref1 ref_in vss vss vdd vdd ref_mid sky130_fd_sc_hd__inv_2
xref2 ref_mid vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
vfb fb_src 0 {fb_clock}
rfb fb_src fb_in 100
xfb1 fb_in vss vss vdd vdd fb_mid sky130_fd_sc_hd__inv_2
xfb2 fb_mid vss vss vdd vdd fb sky130_fd_sc_hd__inv_2
.options klu
.control
set num_threads=1
tran 2p {stop}n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata pfd_path.dat v(s_pfd_ref) v(s_pfd_fb)
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
