# HAYROT sequencer timing and checks after the flow

set results $::env(RESULTS_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the routed design at both corners
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Worst slack at each corner
foreach corner {slow fast} {
  puts "report: setup $corner [worst_slack -corner $corner -max]"
  puts "report: hold $corner [worst_slack -corner $corner -min]"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Unconstrained endpoints, missing clocks and loops
with_output_to_variable setup_problems {
  check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
}
puts $setup_problems
puts "report: setup_problems [regexp -all -line {^Warning} $setup_problems]"

# Slew, capacitance and fanout limits
with_output_to_variable limit_report {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}
puts $limit_report
puts "report: limit_violations [regexp -all -line {VIOLATED} $limit_report]"

# Antenna rule on the final database
puts "report: antenna_nets [check_antennas]"
