# worst setup and hold slack at each library corner on the extracted parasitics,
# with the paths behind them
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  set file $::env(REPORTS_DIR)/6_slack_$corner.rpt
  set report [open $file w]
  puts $report "corner $corner"
  puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_scene $scene min] 4]"
  close $report
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $file
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $file
}
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt
