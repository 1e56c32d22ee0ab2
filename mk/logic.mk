LOGIC_KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_KIT_MODELS := -l $(LOGIC_KIT_VERILOG)/primitives.v -l $(LOGIC_KIT_VERILOG)/sky130_fd_sc_hd.v
LOGIC_RTL := rtl/verso_steer_pkg.sv rtl/verso_steer_ctrl.sv
LOGIC_BUILD := build/rtl

.PHONY: rtl synth test-rtl cal-vectors

rtl: $(LOGIC_BUILD)/verso_steer_cosim.vvp $(LOGIC_BUILD)/code_source.so $(LOGIC_BUILD)/on_source.so \
	benches/logic_cosim.spice

$(LOGIC_BUILD)/verso_steer_cosim.vvp: $(LOGIC_RTL) rtl/verso_steer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001 -s verso_steer_cosim -o $@ $^ $(LOGIC_KIT_MODELS)

# vlnggen exits 0 when Verilator fails, so the library itself is the check.
$(LOGIC_BUILD)/code_source.so: benches/stim/code_source.v benches/stim/code_patterns.vh
	mkdir -p $(@D)
	rm -rf $@ $(LOGIC_BUILD)/code_source_obj_dir
	cd $(LOGIC_BUILD) && ngspice -b vlnggen -- -I$(CURDIR)/benches/stim $(CURDIR)/benches/stim/code_source.v \
		> vlnggen.log 2>&1
	test -f $@ || { cat $(LOGIC_BUILD)/vlnggen.log; false; }

$(LOGIC_BUILD)/on_source.so: benches/stim/on_source.v benches/stim/code_patterns.vh
	mkdir -p $(@D)
	rm -rf $@ $(LOGIC_BUILD)/on_source_obj_dir
	cd $(LOGIC_BUILD) && ngspice -b vlnggen -- -I$(CURDIR)/benches/stim $(CURDIR)/benches/stim/on_source.v \
		> on_source.vlnggen.log 2>&1
	test -f $@ || { cat $(LOGIC_BUILD)/on_source.vlnggen.log; false; }

benches/stim/code_patterns.vh: scripts/logic/make_code_patterns.py
	python3 $< --output $@

benches/logic_cosim.spice: scripts/logic/make_cosim_spice.py rtl/verso_steer_cosim.sv
	python3 $< --output $@

# Committed, and remade only on request: the logic bench compares the RTL with this file.
cal-vectors:
	python3 scripts/logic/make_cal_vectors.py --output tests/cases/cal_vectors.txt

synth: $(LOGIC_BUILD)/verso_steer_ctrl.syn.v

$(LOGIC_BUILD)/verso_steer_ctrl.syn.v: $(LOGIC_RTL) scripts/logic/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/logic/synth.tcl

test-rtl: $(LOGIC_BUILD)/verso_steer_ctrl.syn.v
	python3 scripts/logic/run_rtl_tests.py --netlist $(LOGIC_BUILD)/verso_steer_ctrl.syn.v
