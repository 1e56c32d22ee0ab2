SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/verso_steer.toml
JOBS ?= $(shell nproc)

.PHONY: all deps netlists sine test test-python signoff crossed clean

all: deps netlists rtl synth

include mk/logic.mk

# SET-UP
deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# GENERATED NETLISTS
netlists: cells/array_core.spice cells/driver_bank.spice cells/dac_top.spice

cells/array_core.spice cells/driver_bank.spice cells/dac_top.spice: scripts/gen_array_netlists.py
	$(PYTHON) scripts/gen_array_netlists.py

# MAIN JOB
sine: all
	signoff sim $(CONFIG) sine --corner tt --out build/sine | tee build/sine.log
	grep -E '^(sfdr_dbc|power_mw|power_analog_mw|power_logic_mw) = ' build/sine/spec/sine/tt/run.log

# TESTS
test-python: deps
	$(PYTHON) -m pytest -q tests

test: all test-python test-rtl signoff

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

# CROSSED CORNERS
# Outside CI. The run fails on any missed row, and the table is kept either way.
CROSSED := crossed/verso_steer_crossed.toml

crossed: all
	set -o pipefail; signoff run $(CROSSED) -j 3 -v | tee build/crossed.log; status=$$?; \
	cp build/signoff/verso_steer_crossed/spec/table.md build/crossed_table.md && exit $$status

clean:
	rm -rf build
