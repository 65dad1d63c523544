# dll_ctrl through the stock flow on asap7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = dll_ctrl

# sources and constraints
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/synth_keep.tcl

# dll_clock_gate takes the platform's clock gate (CLKGATE_MAP_FILE), the kit's ICGx1
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# The flow takes ABC's target from the first period in the SDC; we give it pclk's, the shorter.
export ABC_CLOCK_PERIOD_IN_PS = 2222

# corners: synthesis at the slow one, repair at slow and fast together
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Timing repair waits for the built tree, since the APB budgets count from it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export DLL_SDC = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60
export IO_CONSTRAINTS    = $(FLOW_DIR)/pins.tcl

# The router is clean after four or five passes here. A set-up that leaves violations it can't
# mend stops after 8 rather than 64, so that the bench fails in minutes.
export DETAILED_ROUTE_END_ITERATION = 8
