# worst paths of each group, setup at the slow corner and hold at the fast one
report_checks -scenes slow -path_delay max -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -scenes fast -path_delay min -format full_clock_expanded -digits 3 \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt

# routing of the final layout
set report [open $::env(REPORTS_DIR)/6_route_checks.rpt w]
set checked 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  incr checked
  if { [$net getWire] == "NULL" } {
    puts $report "unrouted: [$net getName]"
    incr unrouted
  }
}
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt]
puts $report "nets checked: $checked"
puts $report "unrouted nets: $unrouted"
puts $report "antenna nets: $antenna_nets"
close $report
