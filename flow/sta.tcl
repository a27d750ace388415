# one liberty corner a session, so each corner keeps its own clock latency
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design selftest_seq
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

read_spef $::env(FLOW_SPEF)
report_parasitic_annotation -report_unannotated

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4

# worst path of each group, then the overall worst for comparison
foreach delay {max min} {
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1 -endpoint_path_count 1] {
    set endpoint [get_full_name [get_property $path endpoint]]
    puts "path $delay [format %.4f [get_property $path slack]] $endpoint"
  }
  puts "worst $delay [format %.4f [worst_slack -$delay]]"
}

# design-rule violations of slew, capacitance and fanout at this corner
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "drv max_slew [sta::max_slew_violation_count]"
puts "drv max_capacitance [sta::max_capacitance_violation_count]"
puts "drv max_fanout [sta::max_fanout_violation_count]"
