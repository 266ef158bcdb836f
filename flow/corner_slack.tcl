# ----------------------------------------------------------------------------
# corner_slack.tcl  worst setup and hold slack at each corner, after extraction
# ----------------------------------------------------------------------------
# Sourced by the stock flow at the end of its final report (POST_FINAL_REPORT_TCL),
# with the extracted parasitics and the SDC's derates in force.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach {name delay} {setup_slack_ns max hold_slack_ns min} {
    set ends [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack -group_path_count 1]
    if { [llength $ends] == 0 } {
      error "corner_slack: no $delay path at corner $corner"
    }
    puts $report "$name [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}
close $report
