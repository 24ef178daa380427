# after the final report: worst setup and hold slack of each corner (extracted parasitics), for flow/run_flow.sh
set fh [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $fh "$corner setup_ns [sta::time_sta_ui [sta::worst_slack_scene $scene max]]"
  puts $fh "$corner hold_ns [sta::time_sta_ui [sta::worst_slack_scene $scene min]]"
}
close $fh
