* model: divide-by-2 and converter at their crossing
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title
** with the tank balanced every CML stage sits at its crossing
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtp tp 0 dc {common_mode} ac 1
vtn tn 0 dc {common_mode}
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias
xload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd1 ib_mmd1 ib_mmd1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd2 ib_mmd2 ib_mmd2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd3 ib_mmd3 ib_mmd3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_ret ib_ret ib_ret 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2cfb ib_c2cfb ib_c2cfb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_qdet ib_qdet ib_qdet 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xc2c ip in 0 0 0 0 vdd 0 0 0 0 vdd en ib_c2c0 ck0 vdd 0 cml2cmos
cck0 ck0 0 50f
* the other converters' inputs on the same phases
xc2c_twin in ip 0 0 0 0 vdd 0 0 0 0 vdd en ib_c2c2 ck180 vdd 0 cml2cmos
cck180 ck180 0 50f
bsense_div2 s_div2 0 v = v(ip) - v(in)
bsense_converter s_converter 0 v = v(xc2c.pp) - v(xc2c.pn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{analysis}
echo noise_done = 1
.endc
