# The drawn leaves: Magic runs layout/CELL.tcl, which writes the GDS, and
# KLayout plots it for the documentation.

LAYOUT_DIR    := build/layout
LAYOUT_CELLS  := a1_core opamp_main opamp_cmfb trim_dac comparator lofcal_bias a1_sink a1_cmfb a1_switch_drive rc_pole tow_thomas_rc
LAYOUT_GDS    := $(LAYOUT_CELLS:%=$(LAYOUT_DIR)/%.gds)
LAYOUT_PNG    := $(LAYOUT_CELLS:%=doc/%_layout.png)
LAYOUT_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)
layout-png: $(LAYOUT_PNG)

# Magic reads its commands from the script and stdin from /dev/null, so a
# failing script ends the run; the GDS is removed first so that no stale one
# survives such a run.
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/paint.tcl mk/layout.mk
	@test -f "$(LAYOUT_RC)" || { echo "error: no sky130A kit under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 2; }
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) $< < /dev/null > $(LAYOUT_DIR)/$*.log 2>&1
	@test -f $@ || { cat $(LAYOUT_DIR)/$*.log; echo "error: Magic wrote no $@" >&2; exit 1; }
	@grep "^$*:" $(LAYOUT_DIR)/$*.log

doc/%_layout.png: $(LAYOUT_DIR)/%.gds doc/plot_layout.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $< $@
