# ============================================================================
# final_report_post.tcl    worst slack of each corner after extraction
# ============================================================================

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
