# Pendith build and sign-off

SIGNOFF_CONFIG := signoff/pendith.toml
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all logic test tone mid signoff pending clean

all: logic

# Synthesise the logic and write its netlists
logic:
	bash scripts/logic/build.sh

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

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS_CONFIG := signoff/crossings/pendith_crossings.toml
CROSSINGS_BENCHES := bias_op array_dc switch_tran opamp_ol tia_ac filter_ac dump_ac logic_tran
CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: logic
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j $(CROSSINGS_JOBS)
