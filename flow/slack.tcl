foreach path $::env(LIBERTY) {
  read_liberty $path
}
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
source $::env(TRIM_SEARCH_SDC)

# the loads set by the constraints count only once the parasitics are read again
read_spef $::env(FINAL_SPEF)

report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
if {[check_setup -verbose]} {
  puts "constraints complete"
}

foreach {side check} {max setup min hold} {
  puts "slack $check [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd $side]]]"
}
