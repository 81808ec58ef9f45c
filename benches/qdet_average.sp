* qdet bench, gate averages of {runs}
** by hand: give each braced field a value as farq/benches/qdet.py does, and include a
** corner's header.spice and its cells.spice below the title
** KLU gives the same averages as the default solver for about 15 % less CPU.
** Every case runs from its own operating point, after alter has set its clocks, selection
** and chop state, so the PDK is read once for all the cases of the deck.
.options klu
xdut ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib det vdd vss qdet
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
iib vdd ib 1u
vclk clk 0 0
** clock sources through 300 ohm into 50 fF, as a converter drives the detector
vck0 sck0 0 pulse(0 {vdd} 100p {edge} {edge} 200p {period})
rck0 sck0 ck0 300
cck0 ck0 0 50f
vck90 sck90 0 pulse(0 {vdd} 225p {edge} {edge} 200p {period})
rck90 sck90 ck90 300
cck90 ck90 0 50f
vck180 sck180 0 pulse(0 {vdd} 350p {edge} {edge} 200p {period})
rck180 sck180 ck180 300
cck180 ck180 0 50f
vck270 sck270 0 pulse(0 {vdd} 475p {edge} {edge} 200p {period})
rck270 sck270 ck270 300
cck270 ck270 0 50f
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vchop chop 0 0
.control
set num_threads=1
save v(xdut.gp) v(xdut.gq) v(ck0) v(ck90) v(xdut.half)
{cases}
.endc
