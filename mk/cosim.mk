# lofcal_ctrl and lofcal_iq_ctrl as d_cosim shared libraries (Verilator through ngspice's vlnggen)

COSIM_DIR := build/cosim

COSIM_SOURCES_lofcal_ctrl_cosim    := rtl/lofcal_ctrl_cosim.sv rtl/lofcal_ctrl.sv
COSIM_SOURCES_lofcal_iq_ctrl_cosim := rtl/lofcal_iq_ctrl_cosim.sv rtl/lofcal_iq_ctrl.sv rtl/lofcal_ctrl.sv

COSIM_LIBS := $(COSIM_DIR)/lofcal_ctrl_cosim.so $(COSIM_DIR)/lofcal_iq_ctrl_cosim.so

.PHONY: cosim
cosim: $(COSIM_LIBS)

# vlnggen names its output after the first argument ending in .v. With .sv
# sources it writes a bare .so (and _obj_dir) in its working folder. Each
# library is therefore built in a folder of its own under build/cosim and
# then moved beside it in one step, which leaves the previous library to a
# deck that starts meanwhile. ngspice would take a --top-module option as its
# own, so Verilator finds the top by itself (the wrapper is the only module
# left uninstantiated).
$(COSIM_DIR)/lofcal_ctrl_cosim.so: $(COSIM_SOURCES_lofcal_ctrl_cosim)
$(COSIM_DIR)/lofcal_iq_ctrl_cosim.so: $(COSIM_SOURCES_lofcal_iq_ctrl_cosim)
$(COSIM_LIBS): $(COSIM_DIR)/%.so: mk/cosim.mk
	rm -rf $(COSIM_DIR)/$*
	mkdir -p $(COSIM_DIR)/$*
	cd $(COSIM_DIR)/$* && ngspice -b vlnggen $(addprefix $(CURDIR)/,$(COSIM_SOURCES_$*)) > vlnggen.log 2>&1 || \
	    { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/$*/.so || { cat $(COSIM_DIR)/$*/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/$*/.so $@
