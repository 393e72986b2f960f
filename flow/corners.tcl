# Worst slack at each corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack_ns %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $report [format "%s hold_slack_ns %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $report
