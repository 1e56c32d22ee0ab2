MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/gds

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/array_core.gds $(LAYOUT_BUILD)/comparator.gds $(LAYOUT_BUILD)/bias_gen.gds $(LAYOUT_BUILD)/clock_buffer.gds $(LAYOUT_BUILD)/driver_bank.gds

# Magic goes on after an error in the script, so the GDS that the script writes last is the check.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/helpers.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@D)/$*.log 2>&1
	test -s $@ || { cat $(@D)/$*.log; false; }

layout-png: doc/array_core_layout.png doc/comparator_layout.png doc/drawn_blocks.png

# every drawn block side by side, driver_bank on array_core and clock_buffer over the bank's middle
DRAWN := array_core=0,0 driver_bank=0,51.93 clock_buffer=100.8,99.125 bias_gen=204,0 comparator=260,0

doc/drawn_blocks.png: $(foreach block,$(DRAWN),$(LAYOUT_BUILD)/$(firstword $(subst =, ,$(block))).gds) scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $(addprefix --place ,$(DRAWN)) --width 1400 --output $@

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py --gds $< --output $@
