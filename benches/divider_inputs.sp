* every load as wired in the IP; the first of each kind through meters at its clock pins
vpin_mmdp ip mmdp 0
vpin_mmdn in mmdn 0
xmmd mmdp mmdn vss vss vss en ib_mmd1 ib_mmd2 ib_mmd3 mop mon vdd vss mmd
vpin_retimep qn retimep 0
vpin_retimen qp retimen 0
xret mop mon retimep retimen rp rn en ib_ret vdd vss retime
xc2cfb rp rn vss vss vss vss vdd vss vss vss vss vdd en ib_c2cfb fb vdd vss cml2cmos
cload_fb fb vss 5f
vpin_mmd_twinp qp mmd_twinp 0
vpin_mmd_twinn qn mmd_twinn 0
xtwin_mmd mmd_twinp mmd_twinn vss vss vss twin_fp twin_fn twin_mp twin_mn vss vss vdd vss div23 units=4
vpin_retime_twinp ip retime_twinp 0
vpin_retime_twinn in retime_twinn 0
xtwin_ret vss vss retime_twinp retime_twinn twin_rp twin_rn vss vss vdd vss retime
vpin_c2cp ip c2cp 0
vpin_c2cn in c2cn 0
xc2c_ck0 c2cp c2cn vss vss vss vss vdd vss vss vss vss vdd en ib_c2c0 ck0 vdd vss cml2cmos
xc2c_ck90 qp qn vss vss vss vss vdd vss vss vss vss vdd en ib_c2c1 ck90 vdd vss cml2cmos
xc2c_ck180 in ip vss vss vss vss vdd vss vss vss vss vdd en ib_c2c2 ck180 vdd vss cml2cmos
xc2c_ck270 qn qp vss vss vss vss vdd vss vss vss vss vdd en ib_c2c3 ck270 vdd vss cml2cmos
cload_ck0 ck0 vss 50f
cload_ck90 ck90 vss 50f
cload_ck180 ck180 vss 50f
cload_ck270 ck270 vss 50f
