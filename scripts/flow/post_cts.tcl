# Pendith timing repair after the clock tree

# Read the SDC again on the built tree
# Reading it defines the clock afresh, which leaves it ideal, so it is
# propagated again before the repair.
set ::clock_tree_built 1
source $::env(PENDITH_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
