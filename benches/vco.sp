* vco bench, {run}
** by hand: give each braced field a value as farq/benches/vco.py does, and include a
** corner's header.spice, its cells.spice and netlist/coil.spice below the title
** a bench source sets vctrl, which reaches vtune through the loop filter cell as in the
** loop, because the tank pumps tens of mV at twice its frequency onto vtune; the ramp
** run drives vtune itself
vdd vdd 0 {supply}
vss vss 0 0
ven en 0 {supply}
{bits}
{tune}
iib vdd ib {ib}
iib_div2 vdd ib_div2 {ib_div2}
vsupply vdd vdd_vco 0
xvco vtune b0 b1 b2 en ib tp tn ct vdd_vco vss vco
xcoil tp tn ct vss coil

** The divide-by-2 loads the tank. Its outputs carry the 35 fF that the chain, retimer and
** converter inputs present at 2 GHz: with those stages in full, band 4 at tt moved by
** 0.14 MHz and each run took 23 times the CPU.
xdiv2 tp tn en ib_div2 ip in qp qn vdd vss div2
cnext_ip ip vss 35f
cnext_in in vss 35f
cnext_qp qp vss 35f
cnext_qn qn vss 35f

** A differential charge kick starts the oscillation. Forcing tp and tn with .ic would
** leave charge on the varactor coupling capacitors and pull the gate bias, so only the
** divider's swing table presets them, to the common mode in oscillation.
{start}
{temperature}
.control
set num_threads=1
{analysis}
.endc
