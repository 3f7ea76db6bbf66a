# Pendith logic flow configuration

export DESIGN_NAME = pendith_logic
export DESIGN_NICKNAME = pendith_logic
export PLATFORM = ihp-sg13g2

flow_dir := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/../..)

export VERILOG_FILES = $(project_dir)/rtl/pendith_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/pendith_logic.sdc

# Keep the SDC's path for the hook after the clock tree, where SDC_FILE is unset
export PENDITH_SDC = $(SDC_FILE)

# Map the set flip-flops onto reset flip-flops that store the inverse
# Every output then comes straight from a flip-flop pin, so no bit has an
# inverter of its own ahead of its switch driver.
export DFF_MAP_FILE = $(flow_dir)/flops.v

# Time the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Buffer the inputs only, so the outputs stay on the flip-flops
export BUFFER_PORTS_ARGS = -inputs

# Clock tree within the Liberty's fan-out limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# Repair timing once the tree is built, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# Tracks on the cells' grid and the global router's layer adjustment
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Report the slacks at each corner after extraction
export POST_FINAL_REPORT_TCL = $(flow_dir)/report_slack.tcl
