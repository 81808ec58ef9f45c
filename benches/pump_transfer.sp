pump charge against a moving vctrl
** by hand: put the sections of benches/pump_common.sp in place of {bias}, {pump} and
** {clocks}, give each braced field a value as farq/benches/pump.py does, and include a
** corner's header.spice and its cells.spice below the title
{bias}
{pump}
vclr slip_clr 0 0
vhold_src hold 0 0
* the bench sources move vctrl by a sum of small tones and take the pump's charge
vpin vctrl tone0 0
{tones}
vbase {base} 0 {vctrl}
{clocks}
** The pump, phase detector and bias make a deck large enough for KLU, which takes two
** thirds to three quarters of the CPU time. The figures agree to five digits, except the
** vctrl path's conductance and capacitance, a difference of small charges, within 0.2 %.
.options klu
.save v(ref) v(vctrl) i(vpin)
.control
set num_threads=1
tran 2p {stop}n 0 10p
set wr_singlescale
set wr_vecnames
wrdata transfer.txt v(ref) v(vctrl) i(vpin)
echo "transfer_done = 1"
.endc

