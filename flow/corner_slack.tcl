# Worst slack at each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "\n$check $corner"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $corner_report
  }
}
