* supplies, band and the bias cell
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
vtune vtune 0 {vtunev}
vb0 b0 0 {b0v*vdd}
vb1 b1 0 {b1v*vdd}
vb2 b2 0 {b2v*vdd}
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet
+ vdd vss bias
vsink_cp ib_cp 0 {vdd/2}
vsink_mmd1 ib_mmd1 0 {vdd/2}
vsink_mmd2 ib_mmd2 0 {vdd/2}
vsink_mmd3 ib_mmd3 0 {vdd/2}
vsink_ret ib_ret 0 {vdd/2}
vsink_c2c0 ib_c2c0 0 {vdd/2}
vsink_c2c1 ib_c2c1 0 {vdd/2}
vsink_c2c2 ib_c2c2 0 {vdd/2}
vsink_c2c3 ib_c2c3 0 {vdd/2}
vsink_c2cfb ib_c2cfb 0 {vdd/2}
vsink_qdet ib_qdet 0 {vdd/2}

* oscillator with its coil, loaded by the divide-by-2
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd vss vco
xcoil tp tn ct vss coil
xdiv2 tp tn en ib_div2 ip in qp qn vdd vss div2
.ic v(tp)={vdd/2+0.25} v(tn)={vdd/2-0.25}
