* model: feedback path running from the oscillator
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title, with netlist/coil.spice and netlist/mmd.spice
** the bias cell feeds every block here, and the chain runs at P = 8
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtune vtune 0 {vtune}
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 vco
xcoil tp tn ct 0 coil
xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2
xmmd ip in 0 0 0 en ib_mmd1 ib_mmd2 ib_mmd3 mop mon vdd 0 mmd
xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias
xload_ib_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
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
bsense_chain s_chain 0 v = v(mop) - v(mon)
bsense_chain_level s_chain_level 0 v = (v(mop) + v(mon)) / 2
bsense_sample s_sample 0 v = v(qn) - v(qp)
ikick 0 tp pulse(0 100u 0 10p 10p 40p)
** The path transients hold the bias cell and the converters or the PFD, large enough for
** KLU to save a third or more of their CPU with the same traces.
.options method=trap klu
.control
set num_threads=1
save v(s_retimer) v(s_retimer_clock) v(s_fb_converter) v(s_chain) v(s_chain_level) v(s_sample)
tran {step} {stop} {start} {step}
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata feedback_path.dat v(s_retimer) v(s_retimer_clock) v(s_fb_converter) v(s_chain) v(s_chain_level) v(s_sample)
let stop_time = time[length(time) - 1]
echo stop_time = $&stop_time
.endc
