* supplies and bench references
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
iref vdd ib 20u

* input held still, so the latch pair runs free
vstill still 0 {vdd/2}
xdiv2 still still en ib ip in qp qn vdd vss div2_fosc

* differential test current for the node capacitance
itestp vss ip dc 0 ac 1
itestn vss in dc 0 ac 1 180

* the converters' references
ib_c2c0 vdd ib_c2c0 20u
ib_c2c1 vdd ib_c2c1 20u
ib_c2c2 vdd ib_c2c2 20u
ib_c2c3 vdd ib_c2c3 20u

* a copy of the load resistor for its value at this corner
vrcopy rcopy 0 0.2
xrcopy rcopy 0 vss sky130_fd_pr__res_high_po W={loadw} L={loadl}
.ic v(ip)={vdd} v(in)={vdd-0.3}
