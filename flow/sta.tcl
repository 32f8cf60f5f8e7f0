read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design wake_ctrl
read_sdc $::env(SDC)
# the flow extracts with one set of rules, so both corners read the same parasitics
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# unconstrained endpoints and missing clocks
check_setup -verbose

# path reports and worst slacks
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
