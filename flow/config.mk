FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = sislok_ctrl
export DESIGN_NICKNAME = sislok_ctrl

# low-threshold cells, like the analog blocks' devices
export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %_cosim.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE = $(FLOW_DIR)/sislok_ctrl.sdc

# synthesis maps at the slow corner, and repair sees both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY_LB_ADDON = 0.20
# cell padding eases the router's pin access, which sets much of the bench's CPU
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# no wire went above M5 with M7 free, and the router takes less CPU without M6 and M7
export MAX_ROUTING_LAYER = M5

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN = 10

# Timing repair waits for the tree, so that the SDC is read again with
# propagated clocks. The flow unsets SDC_FILE by then, so the path goes under
# a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SISLOK_SDC = $(SDC_FILE)
