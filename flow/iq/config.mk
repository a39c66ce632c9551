# lofcal_iq_ctrl through the stock OpenROAD flow (ORFS), sky130hd

include $(dir $(lastword $(MAKEFILE_LIST)))../common.mk

export DESIGN_NAME   = lofcal_iq_ctrl
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lofcal_iq_ctrl.sv $(PROJECT_DIR)/rtl/lofcal_ctrl.sv

# Floorplan
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.5
