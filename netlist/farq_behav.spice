* FARQ behavioural blocks and top level
* Block ports match the transistor cells. Latches keep a normalised state of +-1 on a
* node with a 10 ps time constant, and every clock is a soft tanh of its input. Edges then
* span several time steps, so their timing is resolved between steps instead of snapping
* to the 5 ps step grid. Every block draws its budgeted supply current from a constant
* source, so the supply current of a behavioural run is the budget, not a measurement.

* phase detector
.subckt pfd_behav ref fb hold slip_clr up upb dn dnb slip vdd vss
cref ref vss 5f
cfb fb vss 5f

* clock and reset drives
bck1 ck1 vss v = tanh((v(ref, vss) - 0.5 * v(vdd, vss)) / (0.15 * v(vdd, vss)))
bck2 ck2 vss v = tanh((v(fb, vss) - 0.5 * v(vdd, vss)) / (0.15 * v(vdd, vss)))
bset rset vss i = -(0.5 * (1 + tanh(8 * (min(v(su, vss), v(sd, vss)) - 0.2))) - v(rset, vss)) / 1k
crset rset vss 40f
bres res vss v = max(0.5 * (1 + tanh(20 * (v(rset, vss) - 0.5))), 0.5 * (1 + tanh((v(hold, vss) - 0.5 * v(vdd, vss)) / (0.05 * v(vdd, vss)))))

* up flip-flop, data tied high
bmu vss mu i = ((1 - v(res, vss)) * ((0.5 - 0.5 * v(ck1, vss)) + (0.5 + 0.5 * v(ck1, vss)) * tanh(3 * v(mu, vss))) - v(res, vss) - v(mu, vss)) / 1k
cmu mu vss 10f
bsu vss su i = ((1 - v(res, vss)) * ((0.5 + 0.5 * v(ck1, vss)) * tanh(3 * v(mu, vss)) + (0.5 - 0.5 * v(ck1, vss)) * tanh(3 * v(su, vss))) - v(res, vss) - v(su, vss)) / 1k
csu su vss 10f

* down flip-flop, data tied high
bmd vss md i = ((1 - v(res, vss)) * ((0.5 - 0.5 * v(ck2, vss)) + (0.5 + 0.5 * v(ck2, vss)) * tanh(3 * v(md, vss))) - v(res, vss) - v(md, vss)) / 1k
cmd md vss 10f
bsd vss sd i = ((1 - v(res, vss)) * ((0.5 + 0.5 * v(ck2, vss)) * tanh(3 * v(md, vss)) + (0.5 - 0.5 * v(ck2, vss)) * tanh(3 * v(sd, vss))) - v(res, vss) - v(sd, vss)) / 1k
csd sd vss 10f

* outputs
bup upi vss v = 0.5 * v(vdd, vss) * (1 + v(su, vss))
rup upi up 200
cup up vss 20f
bupb upbi vss v = 0.5 * v(vdd, vss) * (1 - v(su, vss))
rupb upbi upb 200
cupb upb vss 20f
bdn dni vss v = 0.5 * v(vdd, vss) * (1 + v(sd, vss))
rdn dni dn 200
cdn dn vss 20f
bdnb dnbi vss v = 0.5 * v(vdd, vss) * (1 - v(sd, vss))
rdnb dnbi dnb 200
cdnb dnb vss 20f

* slip flag not modelled
rslip slip vss 10k
rslip_clr slip_clr vss 1meg
idd vdd vss 0.1m
.ends

* charge pump
.subckt cp_behav up upb dn dnb hold icp0 icp1 ib vctrl vdd vss
.param icp_unit=305u
rib ib vss 40k

* pump current, scaled by the icp code with 01 at nominal
bcode code vss v = 1 + (v(icp0, vss) > 0.5 * v(vdd, vss) ? 1 : 0) + (v(icp1, vss) > 0.5 * v(vdd, vss) ? 2 : 0)
rcode code vss 1meg
bhold open vss v = 0.5 * (1 + tanh((v(hold, vss) - 0.5 * v(vdd, vss)) / (0.05 * v(vdd, vss))))
ropen open vss 1meg

* compliance falls off within 0.2 V of either rail
bpump vss vctrl i = icp_unit / 2 * v(code, vss) * (1 - v(open, vss)) * (
+ min(max(v(up, vss) / v(vdd, vss), 0), 1) * min(max((v(vdd, vctrl) - 0.05) / 0.15, 0), 1)
+ - min(max(v(dn, vss) / v(vdd, vss), 0), 1) * min(max((v(vctrl, vss) - 0.05) / 0.15, 0), 1))

* hold divider to vdd/2
bhd vss vctrl i = v(open, vss) * (0.5 * v(vdd, vss) - v(vctrl, vss)) / 20k
idd vdd vss 0.8m
.ends

* loop filter
.subckt lpf_behav vctrl vtune vss
r1 vctrl n1 7.5k
c1 n1 vss 22p
c2 vctrl vss 0.3p
r3 vctrl vtune 1k
c3 vtune vss 0.1p
.ends

* oscillator: phase integrator around 4.0 GHz, band 7 highest
.subckt vco_behav vtune b0 b1 b2 en ib tp tn ct vdd vss
.param fcarrier=4.0e9 fband4=4.02e9 fstep=60e6 kvco=260e6 vmid=0.9
rib ib vss 40k
rct ct vdd 1k
cvar vtune vss 0.5p

bband band vss v = (v(b0, vss) > 0.5 * v(vdd, vss) ? 1 : 0) + (v(b1, vss) > 0.5 * v(vdd, vss) ? 2 : 0)
+ + (v(b2, vss) > 0.5 * v(vdd, vss) ? 4 : 0)
rband band vss 1meg

* excess phase in cycles against the carrier. The integrator is switched off at the operating
* point and carries a 1e12 ohm leak so that the node has a DC path.
bphi vss phi i = (time > 0 ? 1e-12 : 0) * (fband4 - fcarrier + fstep * (v(band, vss) - 4) + kvco * (v(vtune, vss) - vmid))
cphi phi vss 1p
rphi phi vss 1e12

* tank outputs
ben on vss v = 0.5 * (1 + tanh((v(en, vss) - 0.5 * v(vdd, vss)) / (0.05 * v(vdd, vss))))
ron on vss 1meg
bwave wave vss v = 0.4 * v(on, vss) * sin(2 * pi * (fcarrier * time + v(phi, vss)))
vcm vdd cm 0.6
etp tp cm wave vss 1
etn tn cm wave vss -1
idd vdd vss 3.5m
.ends

* divide-by-2: master gives Q, slave gives I
.subckt div2_behav inp inn en ib ip in qp qn vdd vss
rib ib vss 40k
bck ck vss v = tanh(v(inp, inn) / 0.2)
bm vss m i = ((0.5 + 0.5 * v(ck, vss)) * tanh(-3 * v(s, vss)) + (0.5 - 0.5 * v(ck, vss)) * tanh(3 * v(m, vss) + 0.01) - v(m, vss)) / 1k
cm m vss 10f
bs vss s i = ((0.5 - 0.5 * v(ck, vss)) * tanh(3 * v(m, vss)) + (0.5 + 0.5 * v(ck, vss)) * tanh(3 * v(s, vss) + 0.01) - v(s, vss)) / 1k
cs s vss 10f
vcm vdd cm 0.3
eip ip cm s vss 0.2
ein in cm s vss -0.2
eqp qp cm m vss 0.2
eqn qn cm m vss -0.2
idd vdd vss 2.0m
.ends

* toggle stage for the chain
.subckt toggle_behav cp cn qp qn vdd vss
bck ck vss v = tanh(v(cp, cn) / 0.2)
bm vss m i = ((0.5 + 0.5 * v(ck, vss)) * tanh(-3 * v(s, vss)) + (0.5 - 0.5 * v(ck, vss)) * tanh(3 * v(m, vss) + 0.01) - v(m, vss)) / 1k
cm m vss 10f
bs vss s i = ((0.5 - 0.5 * v(ck, vss)) * tanh(3 * v(m, vss)) + (0.5 + 0.5 * v(ck, vss)) * tanh(3 * v(s, vss) + 0.01) - v(s, vss)) / 1k
cs s vss 10f
vcm vdd cm 0.3
eqp qp cm s vss 0.2
eqn qn cm s vss -0.2
.ends

* 2/3 chain as a fixed divide-by-8; the program bits are not modelled
.subckt mmd_behav cp cn p0 p1 p2 en ib1 ib2 ib3 mop mon vdd vss
rib1 ib1 vss 40k
rib2 ib2 vss 40k
rib3 ib3 vss 40k
rp0 p0 vss 1meg
rp1 p1 vss 1meg
rp2 p2 vss 1meg
xt1 cp cn a1p a1n vdd vss toggle_behav
xt2 a1p a1n a2p a2n vdd vss toggle_behav
xt3 a2p a2n mop mon vdd vss toggle_behav
idd vdd vss 2.4m
.ends

* retimer: flip-flop on the rising edge of cp - cn
.subckt retime_behav dp dn cp cn qp qn en ib vdd vss
rib ib vss 40k
bck ck vss v = tanh(v(cp, cn) / 0.2)
bd d vss v = tanh(v(dp, dn) / 0.2)
bm vss m i = ((0.5 - 0.5 * v(ck, vss)) * v(d, vss) + (0.5 + 0.5 * v(ck, vss)) * tanh(3 * v(m, vss)) - v(m, vss)) / 1k
cm m vss 10f
bs vss s i = ((0.5 + 0.5 * v(ck, vss)) * tanh(3 * v(m, vss)) + (0.5 - 0.5 * v(ck, vss)) * tanh(3 * v(s, vss)) - v(s, vss)) / 1k
cs s vss 10f
vcm vdd cm 0.3
eqp qp cm s vss 0.2
eqn qn cm s vss -0.2
idd vdd vss 0.8m
.ends

* CML to CMOS, trim codes not modelled
.subckt cml2cmos_behav inp inn s0 s1 s2 s3 s4 d0 d1 d2 d3 d4 en ib out vdd vss
rib ib vss 40k
bout outi vss v = 0.5 * v(vdd, vss) * (1 + tanh(v(inp, inn) / 0.1))
rout outi out 1k
cout out vss 20f
idd vdd vss 1.2m
.ends

* whole IP, same ports as the transistor top level
.subckt farq ref en hold slip_clr icp0 icp1 b0 b1 b2 p0 p1 p2
+ sk0_0 sk0_1 sk0_2 sk0_3 sk0_4 du0_0 du0_1 du0_2 du0_3 du0_4
+ sk90_0 sk90_1 sk90_2 sk90_3 sk90_4 du90_0 du90_1 du90_2 du90_3 du90_4
+ sk180_0 sk180_1 sk180_2 sk180_3 sk180_4 du180_0 du180_1 du180_2 du180_3 du180_4
+ sk270_0 sk270_1 sk270_2 sk270_3 sk270_4 du270_0 du270_1 du270_2 du270_3 du270_4
+ det_sel0 det_sel1 det_sel2 det_chop clk
+ ck0 ck90 ck180 ck270 fb slip det vdd vss

* bias and detector as their supply current; the twelve 20 uA references belong to the bias
ibias vdd vss 0.26m
iqdet vdd vss 0.2m
rdet det vss 10k

* phase detector, pump, filter
xpfd ref fb hold slip_clr up upb dn dnb slip vdd vss pfd_behav
xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp_behav
xlpf vctrl vtune vss lpf_behav

* oscillator
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd vss vco_behav
iib_cp vdd ib_cp 20u
iib_vco vdd ib_vco 20u

* divide-by-2, chain, retimer
xdiv2 tp tn en ib_div2 ip in qp qn vdd vss div2_behav
xmmd ip in p0 p1 p2 en ib_mmd1 ib_mmd2 ib_mmd3 mop mon vdd vss mmd_behav
xret mop mon in ip rp rn en ib_ret vdd vss retime_behav
iib_div2 vdd ib_div2 20u
iib_mmd1 vdd ib_mmd1 20u
iib_mmd2 vdd ib_mmd2 20u
iib_mmd3 vdd ib_mmd3 20u
iib_ret vdd ib_ret 20u

* feedback converter
xc2cfb rp rn vss vss vss vss vdd vss vss vss vss vdd en ib_c2cfb fb vdd vss cml2cmos_behav
iib_c2cfb vdd ib_c2cfb 20u

* output converters
xc2c0 ip in sk0_0 sk0_1 sk0_2 sk0_3 sk0_4 du0_0 du0_1 du0_2 du0_3 du0_4 en ib_c2c0 ck0 vdd vss
+ cml2cmos_behav
xc2c90 qp qn sk90_0 sk90_1 sk90_2 sk90_3 sk90_4 du90_0 du90_1 du90_2 du90_3 du90_4 en ib_c2c1
+ ck90 vdd vss cml2cmos_behav
xc2c180 in ip sk180_0 sk180_1 sk180_2 sk180_3 sk180_4 du180_0 du180_1 du180_2 du180_3 du180_4 en
+ ib_c2c2 ck180 vdd vss cml2cmos_behav
xc2c270 qn qp sk270_0 sk270_1 sk270_2 sk270_3 sk270_4 du270_0 du270_1 du270_2 du270_3 du270_4 en
+ ib_c2c3 ck270 vdd vss cml2cmos_behav
iib_c2c0 vdd ib_c2c0 20u
iib_c2c1 vdd ib_c2c1 20u
iib_c2c2 vdd ib_c2c2 20u
iib_c2c3 vdd ib_c2c3 20u
.ends
