# =============================================================================
# corners.tcl    worst setup and hold slack of each library corner
# =============================================================================

# Runs after the final report, on the routed design with its extracted
# parasitics, and writes one line a corner into 6_corners.rpt.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach name [sta::scenes] {
  set scene [sta::find_scene $name]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold  [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $report "corner $name setup_slack_ns $setup hold_slack_ns $hold"
}
close $report
