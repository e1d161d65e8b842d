# ============================================================================
# corners.tcl  worst slack of each library corner
# ============================================================================

set path   [file join $::env(REPORTS_DIR) 6_corners.rpt]
set handle [open $path w]

puts $handle "# written by the final report step of tclsh flow/flow.tcl"
puts $handle "time unit [sta::unit_scale_suffix time]"
puts $handle [format "%-8s %12s %12s" corner setup_slack hold_slack]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts $handle [format "%-8s %12.4f %12.4f" $corner $setup $hold]
}
close $handle
