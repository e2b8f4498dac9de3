# worst slack at each corner, beside the final report's worst over both
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set channel [open $corner_report a]
    puts $channel "\n$check at $corner"
    close $channel
    report_checks -scenes $corner -path_delay $side -format slack_only -digits 4 >> $corner_report
  }
}

# worst arrival at an output port, which the co-simulated search's delay must cover
set output_report $::env(REPORTS_DIR)/6_output_arrival.rpt
file delete $output_report
foreach corner $::env(CORNERS) {
  set channel [open $output_report a]
  puts $channel "\noutputs at $corner"
  close $channel
  report_checks -scenes $corner -path_delay max -to [all_outputs] -format end -digits 4 >> $output_report
  report_checks -scenes $corner -path_delay max -to [all_outputs] -digits 4 >> $output_report
}
