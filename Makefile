# Pendith build and sign-off

SIGNOFF_CONFIG := signoff/pendith.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: all logic layout test tone mid signoff pending clean

all: logic

# Synthesise the logic and write its netlists
logic:
	bash scripts/logic/build.sh

# Draw the unit array from the kit's PCells
layout:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout/array.py

# Run the project's own tests
test:
	python3 -m pytest -q tests

# Run the main job, the 50 kHz tone on transistors
tone: logic
	signoff sim $(SIGNOFF_CONFIG) whole_tone --corner $(CORNER) -j $(JOBS)

# Run the midscale residual and power bench
mid: logic
	signoff sim $(SIGNOFF_CONFIG) whole_mid --corner $(CORNER) -j $(JOBS)

# Run every check of every configuration
signoff: logic
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

pending:
	@cat signoff/pending

clean:
	rm -rf build
