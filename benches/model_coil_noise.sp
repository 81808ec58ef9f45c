* model: coil noise currents
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice
xcoil tp tn ct 0 coil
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
