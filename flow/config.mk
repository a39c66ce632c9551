# lofcal_ctrl through the stock OpenROAD flow (ORFS), sky130hd

include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

export DESIGN_NAME   = lofcal_ctrl
export VERILOG_FILES = $(PROJECT_DIR)/rtl/lofcal_ctrl.sv

# Floorplan
# The cells take about 35 % of the 70 um core, which holds two pitches of the
# power grid's met4 and met5 straps.
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.5
