* supplies and the bias cell
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
vmeter_div2 vdd vdd_div2 0
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet
+ vdd vss bias
vsink_cp ib_cp 0 {vdd/2}
vsink_vco ib_vco 0 {vdd/2}
vsink_qdet ib_qdet 0 {vdd/2}

* tank drive: 500 ohm differential, the coil's parallel resistance at 4 GHz
vtankp tankp 0 sin({tankcm} {amp} {fin})
vtankn tankn 0 sin({tankcm} {-amp} {fin})
rtankp tankp inp 250
rtankn tankn inn 250
xdiv2 inp inn en ib_div2 ip in qp qn vdd_div2 vss div2

* the master latch starts in one state, as noise would leave it, not balanced
.ic v(ip)={vdd} v(in)={vdd-0.3}
