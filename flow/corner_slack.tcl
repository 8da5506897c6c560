# ------------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold paths at each corner
# ------------------------------------------------------------------------------

# Runs in the flow's final session on the extracted parasitics. The paths are
# written as report_checks text, because slacks read back through
# find_timing_paths here disagreed with the same session's own reports.
set report_file [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report_file a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -digits 4 -format full_clock_expanded >> $report_file
  }
}
