# ============================================================================
# corner_slack.tcl    worst setup and hold slack of each corner
# ============================================================================

# Runs at the end of the final report, on the extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $report [format "setup_slack_%s_ns = %.4f" $corner $setup]
  puts $report [format "hold_slack_%s_ns = %.4f" $corner $hold]
}
close $report
