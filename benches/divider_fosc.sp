* supplies and the bias cell
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
xbias en ib_cp ib_vco ibias ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet
+ vdd vss bias
vsink_cp ib_cp 0 {vdd/2}
vsink_vco ib_vco 0 {vdd/2}
vsink_mmd1 ib_mmd1 0 {vdd/2}
vsink_mmd2 ib_mmd2 0 {vdd/2}
vsink_mmd3 ib_mmd3 0 {vdd/2}
vsink_ret ib_ret 0 {vdd/2}
vsink_c2cfb ib_c2cfb 0 {vdd/2}
vsink_qdet ib_qdet 0 {vdd/2}
vmeter_ib ibias ib 0

* input held still, so the latch pair runs free
vstill still 0 {vdd/2}
xdiv2 still still en ib ip in qp qn vdd vss div2_fosc

* differential test current for the node capacitance
itestp vss ip dc 0 ac 1
itestn vss in dc 0 ac 1 180

* a copy of one load for its value at this corner
vrcopy rcopy 0 0.2
xrcopy rcopy 0 vss div2_fosc_load
.ic v(ip)={vdd} v(in)={vdd-0.3}
