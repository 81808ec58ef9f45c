* model: retimer and fb converter at their crossing
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title
** With the tank balanced the divide-by-2 holds the retimer's clock at its crossing. The
** chain's own DC state would hold the retimer's data at full swing, so its output loads
** are returned to the chain's mean level instead and the retimer settles balanced, with the
** fb converter balanced behind it. An unbiased twin stands for the chain's clock input.
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtp tp 0 dc {common_mode} ac 1
vtn tn 0 dc {common_mode}
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2
xchain_clock ip in 0 0 0 chain_fp chain_fn chain_mp chain_mn 0 0 vdd 0 div23 units=4
vchain chain_level 0 {chain_level}
** the first 2/3 cell's modulus latch drives the retimer through these loads
xchain_loadp mop chain_level 0 sky130_fd_pr__res_high_po W=0.35 L=15.1 mult=4 m=4
xchain_loadn mon chain_level 0 sky130_fd_pr__res_high_po W=0.35 L=15.1 mult=4 m=4
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias
xload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd1 ib_mmd1 ib_mmd1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd2 ib_mmd2 ib_mmd2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_mmd3 ib_mmd3 ib_mmd3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c0 ib_c2c0 ib_c2c0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_c2c2 ib_c2c2 ib_c2c2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xload_ib_qdet ib_qdet ib_qdet 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
xret mop mon qn qp rp rn en ib_ret vdd 0 retime
xc2cfb rp rn 0 0 0 0 vdd 0 0 0 0 vdd en ib_c2cfb fb vdd 0 cml2cmos
vref ref 0 0
vhold hold 0 0
vclr slip_clr 0 0
xpfd ref fb hold slip_clr up upb dn dnb slip vdd 0 pfd
xtwin_mmd qp qn 0 0 0 twin_fp twin_fn twin_mp twin_mn 0 0 vdd 0 div23 units=4
xtwin_ret 0 0 ip in twin_rp twin_rn 0 0 vdd 0 retime
** The output converters on I load only the chain's clock, whose timing the retimer drops,
** so they stay out to keep the run short. The two on Q load the retimer's clock.
xc2c90 qp qn 0 0 0 0 vdd 0 0 0 0 vdd en ib_c2c1 ck90 vdd 0 cml2cmos
cck90 ck90 0 50f
xc2c270 qn qp 0 0 0 0 vdd 0 0 0 0 vdd en ib_c2c3 ck270 vdd 0 cml2cmos
cck270 ck270 0 50f
bsense_retimer s_retimer 0 v = v(rp) - v(rn)
bsense_retimer_clock s_retimer_clock 0 v = v(xret.ckp) - v(xret.ckn)
bsense_fb_converter s_fb_converter 0 v = v(xc2cfb.pp) - v(xc2cfb.pn)
.control
set num_threads=1
set filetype=ascii
** the last argument of each noise line asks for every device's share of the output noise
{analysis}
echo noise_done = 1
.endc
