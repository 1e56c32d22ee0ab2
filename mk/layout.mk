MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/gds

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/array_core.gds $(LAYOUT_BUILD)/comparator.gds

# Magic goes on after an error in the script, so the GDS that the script writes last is the check.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > $(@D)/$*.log 2>&1
	test -s $@ || { cat $(@D)/$*.log; false; }

layout-png: doc/array_core_layout.png doc/comparator_layout.png

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py --gds $< --output $@
