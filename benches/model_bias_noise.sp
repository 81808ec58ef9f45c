* model: oscillator noise at bias points
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice
** Each node is forced through a noiseless 1 ohm, so its voltage across it reads the current
** in amperes. The coil stays out, since its series loss is not a current into the nodes at
** the offset. Its noise is taken apart in model_coil_noise.sp, at the oscillation frequency.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {vtune}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
* the bias cell's currents at this corner
iib_vco vdd ib_vco {ib_vco}
iib_div2 vdd ib_div2 {ib_div2}
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 vco
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2
vftp ftp 0 dc {tp} ac 1
rstp tp ftp 1 noisy=0
vftn ftn 0 dc {tn} ac 1
rstn tn ftn 1 noisy=0
vfct fct 0 dc {ct} ac 1
rsct ct fct 1 noisy=0
* differential current (tp against tn) and the current into the tail node with both
bdiff dnode 0 v = ((v(tp) - v(ftp)) - (v(tn) - v(ftn))) / 2
btail tnode 0 v = (v(tp) - v(ftp)) + (v(tn) - v(ftn)) + (v(ct) - v(fct))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
{analysis}
echo noise_done = 1
.endc
