* model: phase flop at its clock trip point
** by hand: give each braced field a value as farq/model/blocks.py does, and include a
** corner's header.spice and its cells.spice below the title
** Both phase flops are this kit cell with D high and reset released while they compare,
** so one run serves both. The trip point comes from a DC sweep of the clock.
vdd vdd 0 {vdd}
vclk clk 0 dc 0 ac 1
xflop clk vdd vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
* the slip sampler and the reset gate load q in the PFD
cq q 0 5f
bsense s_flop 0 v = v(xflop.a_27_47)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vclk 0 {supply} 0.002
meas dc trip when v(s_flop)={half}
echo trip = $&trip
alter vclk dc = $&trip
noise v(s_flop) vclk {sweep}
setplot noise1
let s_flop = onoise_spectrum * onoise_spectrum
wrdata node_flop.dat s_flop
echo noise_done = 1
.endc
