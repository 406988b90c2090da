# ==============================================================================
# corner_slack.tcl : worst setup and hold slack of each corner
# ==============================================================================
# Runs after the final report, on the routed design with its extracted
# parasitics loaded.

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time_unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  puts $report [format "%-6s setup %.3f" $corner [sta::worst_slack -corner $corner -max]]
  puts $report [format "%-6s hold  %.3f" $corner [sta::worst_slack -corner $corner -min]]
}
close $report
