set results $::env(FLOW_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# DERATE AND CHECKS
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout}

# The bench fails on any line between these two markers.
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

puts "corner = $::env(FLOW_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
