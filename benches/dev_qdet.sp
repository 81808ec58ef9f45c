* qdet decisions on edges of known spacing and duty
** development deck of the detector's settled decisions, which no bench runs: include a
** corner's header.spice and its cells.spice below the title

.param period=500p edge=40p

* one case a run: ck90 phase in degrees, ck0 duty in percent, sel2..0 as a number, chop
.param theta=92 duty0=50 sel=5 chop=0
.param s0={sel - 2*floor(sel/2)} s1={floor(sel/2) - 2*floor(sel/4)} s2={floor(sel/4)}

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* bench reference current, as the bias cell sources it into ib
iib vdd ib 20u

* converter-like clock sources: 300 ohm drive, 50 fF of sampler on each phase
vc0 c0 0 pulse(0 {vdd} 100p {edge} {edge} {duty0/100*period - edge} {period})
vc1 c1 0 pulse(0 {vdd} {100p + theta/360*period} {edge} {edge} {period/2 - edge} {period})
vc2 c2 0 pulse(0 {vdd} {100p + period/2} {edge} {edge} {period/2 - edge} {period})
vc3 c3 0 pulse(0 {vdd} {100p + 0.75*period} {edge} {edge} {period/2 - edge} {period})
rc0 c0 ck0 300
rc1 c1 ck90 300
rc2 c2 ck180 300
rc3 c3 ck270 300
cc0 ck0 0 50f
cc1 ck90 0 50f
cc2 ck180 0 50f
cc3 ck270 0 50f

* 62.5 MHz strobe
vclk clk 0 pulse(0 {vdd} 4n 100p 100p 7.9n 16n)

vsel0 sel0 0 {vdd*s0}
vsel1 sel1 0 {vdd*s1}
vsel2 sel2 0 {vdd*s2}
vchop chop 0 {vdd*chop}

xdut ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib det vdd vss qdet

* both paths start equal, so any difference is built by the detector itself
.param start={vdd*(s2*0.33 + (1 - s2)*0.5)}
.ic v(xdut.mp)={start} v(xdut.mq)={start} v(xdut.avgp)={start} v(xdut.avgq)={start}

.control
set num_threads=1
tran 10p 100n
let difference = v(xdut.avgp) - v(xdut.avgq)
meas tran det_a find v(det) at=83n
meas tran det_b find v(det) at=99n
meas tran diff find difference at=99n
meas tran supply avg i(vdd) from=36n to=100n
let current_ua = -1e6 * supply
let diff_mv = 1e3 * diff
echo "det_late = $&det_b"
echo "det_early = $&det_a"
echo "diff_mv = $&diff_mv"
echo "current_ua = $&current_ua"
.endc
