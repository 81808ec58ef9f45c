* vco bench, reference currents from the bias cell
** by hand: give each braced field a value as farq/benches/vco.py does, and include a
** corner's header.spice, its cells.spice and netlist/coil.spice below the title
vdd vdd 0 {supply}
vss vss 0 0
ven en 0 {supply}
vvt vtune 0 {half}
xbias en ib_cp ib_out ib_div2_out ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet vdd vss bias
vsink_ib_cp ib_cp 0 {half}
vsink_ib_mmd1 ib_mmd1 0 {half}
vsink_ib_mmd2 ib_mmd2 0 {half}
vsink_ib_mmd3 ib_mmd3 0 {half}
vsink_ib_ret ib_ret 0 {half}
vsink_ib_c2c0 ib_c2c0 0 {half}
vsink_ib_c2c1 ib_c2c1 0 {half}
vsink_ib_c2c2 ib_c2c2 0 {half}
vsink_ib_c2c3 ib_c2c3 0 {half}
vsink_ib_c2cfb ib_c2cfb 0 {half}
vsink_ib_qdet ib_qdet 0 {half}
vib ib_out ib 0
vib_div2 ib_div2_out ib_div2 0
xvco vtune vss vss vss en ib tp tn ct vdd vss vco
xcoil tp tn ct vss coil

xdiv2 tp tn en ib_div2 ip in qp qn vdd vss div2
cnext_ip ip vss 35f
cnext_in in vss 35f
cnext_qp qp vss 35f
cnext_qn qn vss 35f

{temperature}
.control
set num_threads=1
op
let ibias = i(vib)
echo ibias = $&ibias
let idiv = i(vib_div2)
echo idiv = $&idiv
.endc
