* the chain and retimer clock inputs as their unbiased twins
xtwin_mmd_i ip in vss vss vss twin_mifp twin_mifn twin_mimp twin_mimn vss vss vdd vss div23
xtwin_ret_i vss vss qn qp twin_rip twin_rin vss vss vdd vss retime
