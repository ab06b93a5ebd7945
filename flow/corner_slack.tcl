# ==============================================================================
# corner_slack.tcl -- worst setup and hold slack at each corner
# ==============================================================================

# The stock metrics give one worst slack over all corners, so each corner is
# written out here from the same session, with the final parasitics loaded.

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %-6s %s" corner check slack_ns]
foreach corner $::env(CORNERS) {
  puts $report [format "%-8s %-6s %.4f" $corner setup [worst_slack -corner $corner -max]]
  puts $report [format "%-8s %-6s %.4f" $corner hold  [worst_slack -corner $corner -min]]
}
close $report
