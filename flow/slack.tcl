# Worst slack of the routed tda_seq at one corner

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Use the extracted parasitics where the flow wrote them
if { [file exists $::env(FLOW_SPEF)] } {
  read_spef $::env(FLOW_SPEF)
  puts "parasitics = spef"
} else {
  estimate_parasitics -global_routing
  puts "parasitics = global_routing"
}

puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
