# ============================================================================
# final_report.tcl  corner slacks, power and cells of the routed logic
# ============================================================================

set report $::env(REPORTS_DIR)/6_slice.rpt

proc note {report text} {
  set channel [open $report a]
  puts $channel $text
  close $channel
}

close [open $report w]

# Slack at each corner
foreach corner $::env(CORNERS) {
  note $report "Slack: $corner setup"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 3 >> $report
  note $report "Slack: $corner hold"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 3 >> $report
}

# Power at each corner
foreach corner $::env(CORNERS) {
  note $report "Power: $corner"
  report_power -scene $corner -digits 6 >> $report
}

# Cells without fill and tap cells
set counted 0
foreach instance [[ord::get_db_block] getInsts] {
  if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr counted }
}
note $report "Cells: $counted without fill and tap"
