* model: oscillator at a {label} V supply
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice
vdd vdd 0 {supply}
ven en 0 {supply}
vtune vtune 0 {vtune}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
* the bias cell's currents at this corner
iib_vco vdd ib_vco {ib_vco}
iib_div2 vdd ib_div2 {ib_div2}
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 vco
xcoil tp tn ct 0 coil
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2
istart 0 tp pulse(0 100u 0 10p 10p 40p)
.options method=trap
.save v(tp) v(tn)
.control
set num_threads=1
tran {step} {stop} {start} {step}
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata {trace} v(tp) v(tn)
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
