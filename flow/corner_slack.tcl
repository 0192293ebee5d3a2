# ==============================================================================
# corner_slack.tcl  Worst setup and hold slack at each corner
# ==============================================================================

set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $channel [format "corner %s setup %.4f hold %.4f" $corner $setup $hold]
}
close $channel
