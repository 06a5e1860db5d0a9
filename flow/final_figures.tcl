# Slack and routing figures of the final block

set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

# Write the worst slack of each corner, clock and check
proc worst_slack_line {check delay corner name args} {
  set ends [find_timing_paths -path_delay $delay -corner $corner {*}$args -sort_by_slack]
  if {[llength $ends] == 0} {
    return "slack $check $corner $name none"
  }
  return "slack $check $corner $name [sta::format_time [[lindex $ends 0] slack] 4]"
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    foreach clock [all_clocks] {
      puts $figures [worst_slack_line $check $delay $corner [get_name $clock] -to $clock]
    }
    puts $figures [worst_slack_line $check $delay $corner all]
  }
}

# Count endpoints with no timing check
set unconstrained 0
foreach group [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr unconstrained [expr {[llength $group] - 1}]
}
puts $figures "unconstrained_endpoints $unconstrained"

# Count signal nets that carry no wire
set open 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr open
  }
}
puts $figures "open_nets $open"
close $figures
