read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
