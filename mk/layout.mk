# The drawn A1 core: Magic runs layout/a1_core.tcl, which writes the GDS, and
# KLayout plots it for the documentation.

LAYOUT_DIR    := build/layout
LAYOUT_GDS    := $(LAYOUT_DIR)/a1_core.gds
LAYOUT_PNG    := doc/a1_core_layout.png
LAYOUT_RC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)
layout-png: $(LAYOUT_PNG)

# Magic reads its commands from the script and stdin from /dev/null, so a
# failing script ends the run; the GDS is removed first so that no stale one
# survives such a run.
$(LAYOUT_GDS): layout/a1_core.tcl mk/layout.mk
	@test -f "$(LAYOUT_RC)" || { echo "error: no sky130A kit under PDK_ROOT='$(PDK_ROOT)'" >&2; exit 2; }
	mkdir -p $(LAYOUT_DIR)
	rm -f $@
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/a1_core.tcl < /dev/null > $(LAYOUT_DIR)/a1_core.log 2>&1
	@test -f $@ || { cat $(LAYOUT_DIR)/a1_core.log; echo "error: Magic wrote no $@" >&2; exit 1; }
	@grep "^a1_core:" $(LAYOUT_DIR)/a1_core.log

$(LAYOUT_PNG): $(LAYOUT_GDS) doc/plot_layout.py
	$(LAYOUT_PYTHON) doc/plot_layout.py $(LAYOUT_GDS) $@
