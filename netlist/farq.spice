* FARQ top level: every analog block as transistors, coil as its pi model
.subckt farq ref en hold slip_clr icp0 icp1 b0 b1 b2 p0 p1 p2
+ sk0_0 sk0_1 sk0_2 sk0_3 sk0_4 du0_0 du0_1 du0_2 du0_3 du0_4
+ sk90_0 sk90_1 sk90_2 sk90_3 sk90_4 du90_0 du90_1 du90_2 du90_3 du90_4
+ sk180_0 sk180_1 sk180_2 sk180_3 sk180_4 du180_0 du180_1 du180_2 du180_3 du180_4
+ sk270_0 sk270_1 sk270_2 sk270_3 sk270_4 du270_0 du270_1 du270_2 du270_3 du270_4
+ det_sel0 det_sel1 det_sel2 det_chop clk
+ ck0 ck90 ck180 ck270 fb slip det vdd vss

* bias
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3
+ ib_c2cfb ib_qdet vdd vss bias

* phase detector, pump, filter
xpfd ref fb hold slip_clr up upb dn dnb slip vdd vss pfd
xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp
xlpf vctrl vtune vss lpf

* oscillator and coil
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd vss vco
xcoil tp tn ct vss coil

* divide-by-2, chain, retimer
xdiv2 tp tn en ib_div2 ip in qp qn vdd vss div2
xmmd ip in p0 p1 p2 en ib_mmd1 ib_mmd2 ib_mmd3 mop mon vdd vss mmd
xret mop mon qn qp rp rn en ib_ret vdd vss retime

* unbiased twins of the chain and retimer clock inputs, so I and Q carry equal loads
xtwin_mmd qp qn vss vss vss twin_fp twin_fn twin_mp twin_mn vss vss vdd vss div23 units=4
xtwin_ret vss vss ip in twin_rp twin_rn vss vss vdd vss retime

* feedback converter at mid codes
xc2cfb rp rn vss vss vss vss vdd vss vss vss vss vdd en ib_c2cfb fb vdd vss cml2cmos

* output converters
xc2c0 ip in sk0_0 sk0_1 sk0_2 sk0_3 sk0_4 du0_0 du0_1 du0_2 du0_3 du0_4 en ib_c2c0 ck0 vdd vss
+ cml2cmos
xc2c90 qp qn sk90_0 sk90_1 sk90_2 sk90_3 sk90_4 du90_0 du90_1 du90_2 du90_3 du90_4 en ib_c2c1
+ ck90 vdd vss cml2cmos
xc2c180 in ip sk180_0 sk180_1 sk180_2 sk180_3 sk180_4 du180_0 du180_1 du180_2 du180_3 du180_4 en
+ ib_c2c2 ck180 vdd vss cml2cmos
xc2c270 qn qp sk270_0 sk270_1 sk270_2 sk270_3 sk270_4 du270_0 du270_1 du270_2 du270_3 du270_4 en
+ ib_c2c3 ck270 vdd vss cml2cmos

* quadrature and duty detector
xqdet ck0 ck90 ck180 ck270 det_sel0 det_sel1 det_sel2 det_chop clk en ib_qdet det vdd vss qdet
.ends
