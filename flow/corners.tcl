# worst paths of each corner, which the stock report gives only over both corners
set filename $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
  foreach delay {min max} {
    set report [open $filename a]
    puts $report "\n=========================================================================="
    puts $report "finish report_checks -path_delay $delay -corner $corner"
    puts $report "--------------------------------------------------------------------------"
    close $report
    report_checks -path_delay $delay -corner $corner -fields {slew cap input net fanout} \
      -format full_clock_expanded >> $filename
  }
}
