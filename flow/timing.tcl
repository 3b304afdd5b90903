# Routed timing at one corner

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
report_parasitic_annotation -report_unannotated

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Print the worst slacks in ns
puts "worst_setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
