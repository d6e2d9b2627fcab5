# Worst slack of each corner after the final report

set handle [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $handle "$corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $handle "$corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $handle
