* divide-by-2 on a tank source, four output converters with their trim codes, detector, bias

* KLU gives the same traces as the default solver for about 60 % of its CPU
.options klu

* detector first, so that its devices take the same mismatch draws as in the detector's own deck;
* trim bits, det_sel and det_chop come from the bench
vclk clkv 0 pulse(0 {vdd} {clkdelay} 100p 100p 7.9n 16n)
rclk clkv clk 300
xqdet ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib_qdet det vdd vss qdet
cdet det vss 5f

* supplies and the bias cell
vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet
+ vdd vss bias
vsink_cp ib_cp 0 {vdd/2}
vsink_vco ib_vco 0 {vdd/2}
vsink_mmd1 ib_mmd1 0 {vdd/2}
vsink_mmd2 ib_mmd2 0 {vdd/2}
vsink_mmd3 ib_mmd3 0 {vdd/2}
vsink_ret ib_ret 0 {vdd/2}
vsink_c2cfb ib_c2cfb 0 {vdd/2}

* tank drive: 500 ohm differential, the coil's parallel resistance at 4 GHz
vtankp tankp 0 sin({tankcm} {amp} {fin})
vtankn tankn 0 sin({tankcm} {-amp} {fin})
rtankp tankp inp 250
rtankn tankn inn 250
xdiv2 inp inn en ib_div2 ip in qp qn vdd vss div2

* the chain and retimer clock inputs as unbiased twins on both phases, so I and Q carry equal loads
xtwin_mmd_q qp qn vss vss vss twin_mqfp twin_mqfn twin_mqmp twin_mqmn vss vss vdd vss div23
xtwin_ret_q vss vss ip in twin_rqp twin_rqn vss vss vdd vss retime
xtwin_mmd_i ip in vss vss vss twin_mifp twin_mifn twin_mimp twin_mimn vss vss vdd vss div23
xtwin_ret_i vss vss qn qp twin_rip twin_rin vss vss vdd vss retime

* output converters into the sampling loads
xc2c_ck0 ip in s0_0 s0_1 s0_2 s0_3 s0_4 d0_0 d0_1 d0_2 d0_3 d0_4 en ib_c2c0 ck0 vdd vss cml2cmos
cload_ck0 ck0 vss 50f
xc2c_ck90 qp qn s1_0 s1_1 s1_2 s1_3 s1_4 d1_0 d1_1 d1_2 d1_3 d1_4 en ib_c2c1 ck90 vdd vss cml2cmos
cload_ck90 ck90 vss 50f
xc2c_ck180 in ip s2_0 s2_1 s2_2 s2_3 s2_4 d2_0 d2_1 d2_2 d2_3 d2_4 en ib_c2c2 ck180 vdd vss cml2cmos
cload_ck180 ck180 vss 50f
xc2c_ck270 qn qp s3_0 s3_1 s3_2 s3_3 s3_4 d3_0 d3_1 d3_2 d3_3 d3_4 en ib_c2c3 ck270 vdd vss cml2cmos
cload_ck270 ck270 vss 50f
