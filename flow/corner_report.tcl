# Worst setup and hold path at each corner, written after the final report's extraction
set report_file $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report_file w]
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report_file a]
    puts $channel "=== corner $corner path_delay $delay"
    close $channel
    report_checks -corner $corner -path_delay $delay -group_path_count 1 -format full_clock_expanded \
      -digits 4 >> $report_file
  }
}
