# Pendith slack report

# Write the worst setup and hold slack of each corner on the extracted design
# A corner with no constrained path reports an infinite slack, which stops
# the flow here rather than pass as met.
set report [open $::env(REPORTS_DIR)/pendith_slack.txt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
        error "corner $corner has no constrained setup or hold path"
    }
    puts $report [format "%s setup %.4f hold %.4f" $corner $setup $hold]
}
close $report
