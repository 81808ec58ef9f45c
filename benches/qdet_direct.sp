* qdet direct bench, settled decisions of {case} at chop {chop}
** by hand: give each braced field a value as farq/benches/qdetdirect.py does, and include a
** corner's header.spice and its cells.spice below the title
** The clocks are those of qdet_average.sp. The averaging nodes start from the gate averages
** of that deck's run of the same case, so the run need not wait out the averages' slow pole.
** The default solver is kept, as in the flip search, because KLU moved the flip point.
xdut ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib det vdd vss qdet
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
iib vdd ib 1u
vclk clk 0 pulse(0 {vdd} {strobe_delay} 100p 100p 7.9n 16n)
** clock sources through 300 ohm into 50 fF, as a converter drives the detector
vck0 sck0 0 pulse(0 {vdd} {ck0_delay} {edge} {edge} {ck0_width} {period})
rck0 sck0 ck0 300
cck0 ck0 0 50f
vck90 sck90 0 pulse(0 {vdd} {ck90_delay} {edge} {edge} {ck90_width} {period})
rck90 sck90 ck90 300
cck90 ck90 0 50f
vck180 sck180 0 pulse(0 {vdd} {ck180_delay} {edge} {edge} {ck180_width} {period})
rck180 sck180 ck180 300
cck180 ck180 0 50f
vck270 sck270 0 pulse(0 {vdd} {ck270_delay} {edge} {edge} {ck270_width} {period})
rck270 sck270 ck270 300
cck270 ck270 0 50f
vsel0 sel0 0 {sel0}
vsel1 sel1 0 {sel1}
vsel2 sel2 0 {sel2}
vchop chop 0 {chop_level}
.ic v(xdut.mp)={first} v(xdut.avgp)={first} v(xdut.mq)={second} v(xdut.avgq)={second}
.control
set num_threads=1
save v(det) v(clk) v(xdut.avgp) v(xdut.avgq)
tran {sample} {stop} 0 2p
linearize
set wr_singlescale
set wr_vecnames
wrdata {trace} v(det) v(clk) v(xdut.avgp) v(xdut.avgq)
.endc
