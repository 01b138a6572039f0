# ----------------------------------------------------------------------
# config.mk  astep_logic in the stock OpenROAD flow, sky130hd
# ----------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = astep_logic
export DESIGN_NICKNAME = astep_logic
export PLATFORM        = sky130hd

# Design
export VERILOG_FILES      = $(ROOT)/rtl/astep_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/astep_logic.sdc

# Corners
# No ss Liberty sits at 1.71 V, so the slow corner is taken at 1.60 V and
# 100 C, below and above the supply and temperature ranges.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Repair
export HOLD_SLACK_MARGIN = 0.25
export TNS_END_PERCENT   = 100

# Route
export OR_SEED = 1

# Per-corner slack report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_report.tcl
