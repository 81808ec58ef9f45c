* model: pump output noise with both switches on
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
* both switches on, as in the overlap at lock
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold hold 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0
xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp
vfv fv 0 dc {vctrl} ac 1
rsv vctrl fv 1 noisy=0
bsense sense 0 v = v(vctrl) - v(fv)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
noise v(sense) vfv {sweep}
setplot noise1
let s_pump = onoise_spectrum * onoise_spectrum
wrdata pump_noise.dat s_pump
echo noise_done = 1
.endc
