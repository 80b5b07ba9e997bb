# Worst setup and hold slack of each corner, in ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $min_max] * 1e9}]
    puts $report [format "%s %s %.4f" $check $corner $slack]
  }
}
close $report
