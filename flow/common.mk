# Settings shared by the flows of lofcal_ctrl and lofcal_iq_ctrl, sky130hd

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
HD_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# The flow reads the period for ABC from the SDC as picoseconds, and ours is
# in nanoseconds, so we give it here.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
ifeq ($(wildcard $(SLOW_LIB_FILES)),)
  $(error no sky130_fd_sc_hd Liberty under PDK_ROOT='$(PDK_ROOT)')
endif

# Timing repair
# The SDC is read again once the tree is built, so that the port delays count
# from its mean arrival, and setup and hold are repaired after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# The flow unsets SDC_FILE before the hook runs, so the hook reads this one.
export LOFCAL_SDC := $(SDC_FILE)

# Tie cell spacing, before every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/tie_padding.tcl

# The stock report gives the worst slack over both corners only.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export NUM_CORES = 2
