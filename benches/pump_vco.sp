pump bench oscillator gain
** by hand: give each braced field a value as farq/benches/pump.py does, and include a
** corner's header.spice and its cells.spice below the title and netlist/coil.spice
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
xcpload ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
vtune vtune 0 {vtune}
xvco vtune {bits} en ib_vco tp tn ct vdd vss vco
xcoil tp tn ct vss coil
** the divide-by-2 loads the tank as in the vco bench, fed from the bias cell's ib_div2
xdiv2 tp tn en ib_div2 ip in qp qn vdd vss div2
cnext_ip ip vss 35f
cnext_in in vss 35f
cnext_qp qp vss 35f
cnext_qn qn vss 35f
ikick tn tp pulse(0 5m 10p 10p 10p 50p 1)
** the oscillator deck gains nothing from KLU and keeps the default solver
.save v(tp) v(tn)
.control
set num_threads=1
{analysis}
.endc

