source /opt/signoff/sdc.tcl

# clk is the reference over 4 (FARQ architecture, Frequency plan and loop)
create_clock -name clk -period 16.0 [get_ports clk]

# fb is the oscillator over 16, 250 MHz in lock. Its period is set by the highest band at ff,
# 4.54 GHz (same section), which the band search can reach.
create_clock -name fb -period 3.5 [get_ports fb]

# The fb domain holds only the Gray counter, which is read through a two-flop synchroniser,
# so the clocks are timed apart. A bound of one fb period keeps the Gray bits within one count.
set_max_delay 3.5 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# drive and load, estimates for kit cells on either side
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# derates of the timing rows
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set outside [at_mean_arrival clk]

# The register port lies in the clk domain and is given no budget (FARQ architecture, Ports),
# so the host takes half the period.
set host_inputs [get_ports {addr[*] wdata[*] we}]
set host_outputs [get_ports {rdata[*] lock}]
set_input_delay {*}$outside -max 8.0 $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max 8.0 $host_outputs
set_output_delay {*}$outside -min 0.0 $host_outputs

# The PFD leaves reset on the next reference edge after hold falls (FARQ architecture, Logic).
# clk rises on a reference edge, so the controls settle within one reference period, 4 ns.
# The other controls act through time constants of 100 ns and more.
set analog_outputs [get_ports {en band[*] hold slip_clr icp[*] p[*] skew0[*] skew1[*] skew2[*]
  skew3[*] duty0[*] duty1[*] duty2[*] duty3[*] det_sel[*] det_chop}]
set_output_delay {*}$outside -max 12.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# slip is sampled about 1 ns after any reference edge and det follows the comparator's strobe
# (FARQ architecture, Blocks), so both enter through two-flop synchronisers. A bound of one
# reference period keeps each first stage near its pin.
set flags [get_ports {det slip}]
set_input_delay {*}$outside 0.0 $flags
set_max_delay 4.0 -ignore_clock_latency -from $flags
set_false_path -hold -from $flags

# rst_n is asynchronous. Its release reaches the clk domain through the reset synchroniser,
# and the fb counter while en is still low and the oscillator stopped.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
