# lofcal_ctrl as a d_cosim shared library (Verilator through ngspice's vlnggen)

COSIM_DIR     := build/cosim
COSIM_TOP     := lofcal_ctrl_cosim
COSIM_SOURCES := rtl/lofcal_ctrl_cosim.sv rtl/lofcal_ctrl.sv
COSIM_LIB     := $(COSIM_DIR)/$(COSIM_TOP).so

.PHONY: cosim
cosim: $(COSIM_LIB)

# vlnggen names its output after the first argument ending in .v. With .sv
# sources it writes a bare .so (and _obj_dir), so we rename the library. It
# builds in its working folder, which is why it runs from build/cosim, and
# ngspice would take a --top-module option as its own, so Verilator finds the
# top by itself (the wrapper is the only module left uninstantiated).
$(COSIM_LIB): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b vlnggen $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 || \
	    { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
