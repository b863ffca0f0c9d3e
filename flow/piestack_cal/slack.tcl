# ============================================================================
# slack.tcl    Worst setup and hold slack of the routed block
# ============================================================================

# One corner a session, so no latency of the other corner is mixed in
foreach library $::env(SLACK_LIBERTY) {
    read_liberty $library
}
read_db   $::env(SLACK_RESULTS)/6_final.odb
read_sdc  $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 1 -format end
report_checks -path_delay min -group_path_count 1 -format end

# Recovery and removal of the synchronised reset
set reset_pins [get_pins */RESET_B]
report_checks -path_delay max -to $reset_pins -format end
report_checks -path_delay min -to $reset_pins -format end

# rst_n must end at the synchroniser's two reset pins alone
puts "rst_n_loads = [llength [get_fanout -from [get_ports rst_n] -endpoints_only -flat]]"

puts [format "setup_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts [format "hold_ns = %.4f"  [expr {[sta::worst_slack_cmd min] * 1e9}]]
