SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/verso_steer.toml
CONFIGS := signoff/array_core.toml signoff/comparator.toml signoff/bias_gen.toml signoff/clock_buffer.toml signoff/driver_bank.toml $(CONFIG)
JOBS ?= $(shell nproc)

.PHONY: all deps netlists sine test test-python signoff records crossed clean

all: deps netlists rtl synth layout

include mk/logic.mk
include mk/layout.mk
include mk/flow.mk

# SET-UP
deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# GENERATED NETLISTS
netlists: cells/array_core.spice cells/core_slice.spice cells/driver_bank.spice cells/dac_top.spice benches/rank_path.spice benches/bias_load.inc

cells/array_core.spice cells/core_slice.spice cells/driver_bank.spice cells/dac_top.spice benches/rank_path.spice benches/bias_load.inc: scripts/gen_array_netlists.py
	$(PYTHON) scripts/gen_array_netlists.py

# MAIN JOB
sine: all
	signoff sim $(CONFIG) sine --corner tt --out build/sine | tee build/sine.log
	grep -E '^(sfdr_dbc|residual_dbc|power_mw|power_analog_mw|power_logic_mw) = ' build/sine/spec/sine/tt/post.log

# TESTS
test-python: deps
	$(PYTHON) -m pytest -q tests

test: all test-python test-rtl signoff

# The open items are printed first, then every configuration runs whole, the drawn blocks first,
# and the target fails if any fails.
signoff: all
	@echo "Open items (signoff/pending):"; sed 's/^/  /' signoff/pending
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# RECORDED RUNS
# Whole-circuit rows outside CI; their results go into doc/recorded_runs.md, misses too.
records: all
	signoff run extra/records.toml -j $(JOBS) --out build/records | tee build/records.log

# CROSSED CORNERS
# Outside CI. The run fails on any missed row, and the table is kept either way.
CROSSED := extra/crossed.toml

crossed: all
	set -o pipefail; signoff run $(CROSSED) -j 3 -v | tee build/crossed.log; status=$$?; \
	cp build/signoff/crossed/spec/table.md build/crossed_table.md && exit $$status

clean:
	rm -rf build
