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

# Write the input window at the clock pin for each input and corner
# The inputs are timed from the clock pin with no delay, so the worst slacks
# give the setup time before the next clock edge and the hold time after it.
# Every path group counts, because rst_n is checked for recovery and removal
# in a group of its own, apart from the data inputs' setup and hold.
# Nothing is written after this step, so the changed delays stay here.
set inputs [all_inputs -no_clocks]
set period [get_property [get_clocks clk] period]
set_input_delay -clock clk -max 0.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

proc worst_slack_from {port corner delay} {
    set paths [find_timing_paths -from $port -path_delay $delay -corner $corner \
        -group_path_count 1000 -endpoint_path_count 1]
    if { [llength $paths] == 0 } {
        error "corner $corner has no timed $delay path from [get_full_name $port]"
    }
    set worst ""
    foreach path $paths {
        set slack [$path slack]
        if { $worst eq "" || $slack < $worst } {
            set worst $slack
        }
    }
    return $worst
}

set report [open $::env(REPORTS_DIR)/pendith_inputs.txt w]
foreach corner $::env(CORNERS) {
    foreach port $inputs {
        set setup_time [expr {$period - 1e9 * [worst_slack_from $port $corner max]}]
        set hold_time [expr {-1e9 * [worst_slack_from $port $corner min]}]
        puts $report [format "%s %s setup %.4f hold %.4f" $corner [get_full_name $port] $setup_time $hold_time]
    }
}
close $report
