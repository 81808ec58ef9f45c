* model: bias cell currents into vco and div2
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {vdd / 2}
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias
vsense_vco ib_vco ib_vco_in 0
xvco vtune 0 0 0 en ib_vco_in tp tn ct vdd 0 vco
xcoil tp tn ct 0 coil
vsense_div2 ib_div2 ib_div2_in 0
xdiv2 tp tn en ib_div2_in ip in qp qn vdd 0 div2
** every other output sinks into a diode like its own block's
xload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd1 ib_mmd1 ib_mmd1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd2 ib_mmd2 ib_mmd2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd3 ib_mmd3 ib_mmd3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_ret ib_ret ib_ret 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c1 ib_c2c1 ib_c2c1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c3 ib_c2c3 ib_c2c3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2cfb ib_c2cfb ib_c2cfb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_qdet ib_qdet ib_qdet 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.control
set num_threads=1
op
let ib_vco = i(vsense_vco)
echo ib_vco = $&ib_vco
let ib_div2 = i(vsense_div2)
echo ib_div2 = $&ib_div2
.endc
