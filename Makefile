# Pendith build and sign-off

SIGNOFF_CONFIG := signoff/pendith.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk

# Run the project's own Python scripts in the environment that `make setup` makes
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all setup flow logic layout layout-array layout-switches layout-rf layout-opamp layout-picture units test tone mid power drift dither signoff thd-gain plots pending clean

all: logic

# Make the Python environment of the scripts and tests in build/venv
setup:
	bash scripts/setup.sh

# Place and route the logic with the stock flow, in build/flow
flow:
	bash scripts/flow/run.sh

# Run the flow and write the routed logic's netlists
logic:
	bash scripts/logic/build.sh

# Draw the drawn blocks from the kit's PCells
layout: layout-array layout-switches layout-opamp layout-rf

layout-array:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/array.py

layout-switches:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/switches.py

# Draw the three op-amp variants
layout-opamp:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/opamp.py

layout-rf:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/rf.py

# Redraw the committed pictures of the drawn blocks in doc/
layout-picture:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/array.py --picture
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/switches.py --picture
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/opamp.py --picture
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/rf.py --picture

# Count the units of every bit line in the drawn array's extraction
units: layout
	signoff extract signoff/pendith_array.toml pendith_array
	python3 scripts/layout/count_units.py build/extracted/pendith_array.spice

# Run the project's own tests
test:
	python3 -m pytest -q tests

# Run the main job, the 50 kHz tone on transistors, and draw its spectrum in build/tone_CORNER.png
tone: logic layout
	bash scripts/tone.sh $(SIGNOFF_CONFIG) $(CORNER) $(JOBS)

# Run the midscale residual bench, the logic in d_cosim
mid: logic layout
	signoff sim $(SIGNOFF_CONFIG) whole_mid --corner $(CORNER) -j $(JOBS)

# Run the supply power bench, the logic on transistors, at the typical corner
power: logic layout
	signoff sim $(SIGNOFF_CONFIG) whole_power --corner tt -j 1

# Follow the midscale mean over 40 us with the dither running, at the slow corner where it drifts most
# This bench stays out of CI for CI time, so its figures are recorded in the README.
drift: logic layout
	signoff sim $(SIGNOFF_CONFIG) mid_drift --corner slow -j 2

# Measure the move of the mean output when the dither starts, at the three corners
# This bench stays out of CI for CI time, so its figures are recorded in the README.
dither: logic layout
	signoff sim $(SIGNOFF_CONFIG) dither_charge --corner tt,slow,fast -j 3

# Run every check of every configuration
# The drawn blocks' own configurations run one after another beside the main one,
# because each is short and would otherwise leave cores idle at the end of the main run.
ANALOG_CONFIGS := signoff/pendith_array.toml signoff/pendith_switches.toml signoff/pendith_opamp_tia.toml \
	signoff/pendith_opamp_filter.toml signoff/pendith_opamp_dump.toml signoff/pendith_rf.toml
# Keep one process a core: the main configuration's longest run, whole_power, sets the
# wall time, and a core shared with the tests or the drawn blocks slows it as much.
MAIN_JOBS := $(shell [ $(JOBS) -gt 4 ] && echo $$(( $(JOBS) - 2 )) || echo $(JOBS))
ANALOG_JOBS := 1
signoff: logic layout
	@mkdir -p build
	@( status=0; for config in $(ANALOG_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config -j $(ANALOG_JOBS), log in build/signoff_$$name.log"; \
		signoff run $$config -j $(ANALOG_JOBS) > build/signoff_$$name.log 2>&1 || status=1; \
	done; exit $$status ) & analog=$$!; \
		echo "signoff run $(SIGNOFF_CONFIG) -j $(MAIN_JOBS)"; \
		signoff run $(SIGNOFF_CONFIG) -j $(MAIN_JOBS); main_status=$$?; \
		wait $$analog; analog_status=$$?; \
		for config in $(ANALOG_CONFIGS); do \
			name=$$(basename $$config .toml); \
			echo "signoff run $$config"; cat build/signoff_$$name.log; \
		done; \
		echo "signoff: pendith exit $$main_status, drawn blocks exit $$analog_status"; \
		[ $$main_status -eq 0 ] && [ $$analog_status -eq 0 ]

# Judge the dither gain on the seed worst without dither, from the last sign-off run
thd-gain:
	python3 scripts/thd_gain.py build/signoff/pendith/spec/values.csv

# Redraw the datasheet's curves in doc/plots from the last sign-off run (needs matplotlib)
plots:
	python3 scripts/datasheet_plots.py build/signoff/pendith --out doc/plots

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS_CONFIG := signoff/crossings/pendith_crossings.toml
CROSSINGS_BENCHES := bias_op array_dc switch_tran opamp_ol tia_ac filter_ac dump_ac logic_tran
CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: logic layout
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j $(CROSSINGS_JOBS)
