# ----------------------------------------------------------------------------
# corner_slack.tcl  worst setup and hold slack of each corner
# ----------------------------------------------------------------------------
# Sourced by the final report of the stock flow, after the parasitics of the
# routed block are read. Slack is in ns.

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %10s %10s" corner setup_ns hold_ns]

foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -scene $corner]
  set hold  [sta::worst_slack -min -scene $corner]
  puts $report [format "%-8s %10.4f %10.4f" $corner $setup $hold]
}

close $report
