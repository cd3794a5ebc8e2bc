# Loop logic through the stock ORFS flow on asap7

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM     = asap7
export DESIGN_NAME  = havrik_logic

# every rtl/*.sv but the co-simulation wrapper, packages first
LOGIC_FILES := $(filter-out %/havrik_cosim.sv,$(sort $(wildcard $(abspath $(FLOW_DIR)../rtl)/*.sv)))
export VERILOG_FILES      = $(filter %_pkg.sv,$(LOGIC_FILES)) $(filter-out %_pkg.sv,$(LOGIC_FILES))
export SDC_FILE           = $(FLOW_DIR)havrik_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# early comes from the detector on the rising edge and must pass the filter's adders to
# the fine code by the falling edge. The platform's full-adder map makes those adders
# ripple, so we leave adders to yosys and ABC, and LVT cells beside RVT let the repair
# speed up what is still too slow.
export ADDER_MAP_FILE =
export ASAP7_USE_VT = RVT LVT

# Synthesis maps to the slow corner; the flow then repairs at both
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY_LB_ADDON = 0.2

# Repair after the tree
# The flow's own repair step runs with SDC_FILE unset, so post_cts.tcl sources the SDC
# again under a name of its own, with the tree built, and repairs both corners there.
# Each repair aims 50 ps past zero setup slack and 20 ps past zero hold slack, so the
# routed parasitics leave some slack.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HAVRIK_SDC = $(SDC_FILE)
export SETUP_SLACK_MARGIN = 50
export HOLD_SLACK_MARGIN = 20
