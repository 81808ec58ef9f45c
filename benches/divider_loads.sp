* output converters at mid codes into the sampling loads
xc2c_ck0 ip in vss vss vss vss vdd vss vss vss vss vdd en ib_c2c0 ck0 vdd vss cml2cmos
xc2c_ck90 qp qn vss vss vss vss vdd vss vss vss vss vdd en ib_c2c1 ck90 vdd vss cml2cmos
xc2c_ck180 in ip vss vss vss vss vdd vss vss vss vss vdd en ib_c2c2 ck180 vdd vss cml2cmos
xc2c_ck270 qn qp vss vss vss vss vdd vss vss vss vss vdd en ib_c2c3 ck270 vdd vss cml2cmos
cload_ck0 ck0 vss 50f
cload_ck90 ck90 vss 50f
cload_ck180 ck180 vss 50f
cload_ck270 ck270 vss 50f

* unbiased twins of the chain and retimer clock inputs on the other phase
xtwin_mmd_q qp qn vss vss vss twin_mqfp twin_mqfn twin_mqmp twin_mqmn vss vss vdd vss div23
xtwin_ret_q vss vss ip in twin_rqp twin_rqn vss vss vdd vss retime
