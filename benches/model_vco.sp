* model: the oscillator alone at each band and vtune in turn
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice
** vtune_source is "vtune vctrl 0 {vdd / 2}" with the filter line "xlpf vctrl vtune 0 lpf",
** or a source on node vtune and no filter line; coil is "xcoil tp tn ct 0 coil" or no line
** for the behavioural oscillator
vdd vdd 0 {vdd}
ven en 0 {vdd}
{vtune_source}
{filter}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
* the bias cell's currents at this corner, measured at its operating point
iib_vco vdd ib_vco {ib_vco}
iib_div2 vdd ib_div2 {ib_div2}
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 {vco}
{coil}
* divide-by-2 loads the tank as in the loop
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 {div2}
* start-up kick, gone after 60 ps
ikick 0 tp pulse(0 100u 0 10p 10p 40p)
.options method=trap
.save v(tp) v(tn) i(vtune)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{sweep}
quit
.endc
