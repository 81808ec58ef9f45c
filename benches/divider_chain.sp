* chain and retimer as wired in the top level, feedback converter at mid codes
vmeter_mmd vdd vdd_mmd 0
vmeter_ret vdd vdd_ret 0
vp0 p0 0 {p0v*vdd}
vp1 p1 0 {p1v*vdd}
vp2 p2 0 {p2v*vdd}
xmmd ip in p0 p1 p2 en ib_mmd1 ib_mmd2 ib_mmd3 mop mon vdd_mmd vss mmd
xret mop mon qn qp rp rn en ib_ret vdd_ret vss retime
xc2c_fb rp rn vss vss vss vss vdd vss vss vss vss vdd en ib_c2cfb fb vdd vss cml2cmos
cload_fb fb vss 5f
