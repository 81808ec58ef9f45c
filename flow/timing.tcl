read_liberty $::env(LOGIC_LIBERTY)
read_db $::env(LOGIC_ODB)

# parasitics of the routed wiring at this corner
define_process_corner -ext_model_index 0 $::env(LOGIC_CORNER)
extract_parasitics -ext_model_file $::env(LOGIC_RCX_RULES)
write_spef $::env(LOGIC_SPEF)
read_spef $::env(LOGIC_SPEF)

set ::clock_tree_built 1
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# The SDC sets its loads after the parasitics were read, which OpenSTA times only once the
# SPEF is read again.
read_spef $::env(LOGIC_SPEF)

# the bench's derate, early and late, whatever the SDC sets
set derate $::env(LOGIC_DERATE)
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind [expr {1.0 - $derate}]
  set_timing_derate -late $kind [expr {1.0 + $derate}]
}
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 \
  > $::env(LOGIC_REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 \
  > $::env(LOGIC_REPORTS)/hold.rpt
check_setup -verbose > $::env(LOGIC_REPORTS)/check_setup.rpt
check_antennas -report_file $::env(LOGIC_REPORTS)/antennas.rpt

puts "slack setup [format %.4f [sta::worst_slack -max]]"
puts "slack hold [format %.4f [sta::worst_slack -min]]"
