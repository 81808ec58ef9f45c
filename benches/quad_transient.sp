* quad trim transient, {run}
** by hand: give each braced field a value as farq/quadtransient.py does, with the text of
** benches/quad_path.sp for {path}, include a quad run folder's header.spice and cells.spice,
** build/xschem/div23.spice and build/xschem/retime.spice below the title, and build
** trim_harness.vvp with iverilog in the folder where ngspice runs
.param fin=4e9 amp=0.4 tankcm={tankcm} clkdelay=4n
{path}
* the master latch starts in one state, as noise would leave it, not balanced
.ic v(ip)={vdd} v(in)={vdd-0.3}
* the logic held in reset while the divider and converters settle
vrst rst_n 0 pwl(0 0 40n 0 40.1n {supply})
.model to_logic adc_bridge(in_low=0.8 in_high=1.0)
.model from_logic dac_bridge(out_low=0 out_high={supply} t_rise=50p t_fall=50p)
.model harness d_cosim simulation="ivlng" sim_args=["trim_harness.vvp"]
ainputs [clk rst_n det] [clk_d rst_d det_d] to_logic
atrim [clk_d rst_d det_d] [{digital}] harness
aoutputs [{digital}] [{analog}] from_logic
rdone done 0 1meg
.control
set num_threads=1
tran {step} {stop} {record} {step}
set wr_singlescale
set wr_vecnames
wrdata quad_transient.txt {phases}
{measures}
.endc
