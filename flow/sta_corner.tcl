# one corner of the routed design: its Liberty alone, parasitics extracted afresh, the flow's SDC
read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set ::clock_tree_built 1
read_sdc $::env(VOUST_CTRL_SDC)

puts "==> check_setup"
check_setup -verbose
puts "<== check_setup"

# both edges of each endpoint: a borrowing latch has slack 0 on either, and its margins differ
puts "==> setup"
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 2 -fields {slew cap} -digits 3
puts "<== setup"
puts "==> hold"
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -fields {slew cap} -digits 3
puts "<== hold"

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst_setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
