pump bench oscillator gain
** by hand: put the bias section of benches/pump_common.sp in place of {bias}, give each
** braced field a value as farq/benches/pump.py does, and include a corner's header.spice
** and its cells.spice below the title and netlist/coil.spice
{bias}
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

