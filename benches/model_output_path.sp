* model: divide-by-2 and output converter running
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice
** the bias cell feeds every block here
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {vtune}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 vco
xcoil tp tn ct 0 coil
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias
xload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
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
ikick 0 tp pulse(0 100u 0 10p 10p 40p)
** The path transients hold the bias cell and the converters or the PFD, large enough for
** KLU to save a third or more of their CPU with the same traces.
.options method=trap klu
.control
set num_threads=1
tran {step} {stop} {start} {step}
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata output_path.dat v(s_div2) v(s_converter)
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
