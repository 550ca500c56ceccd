# ORFS design configuration of the conversion controller (rtl/ctrl.sv) on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = onarampstretch_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners
# The stock flow repairs a single corner unless both are named here. ss at 1.60 V and
# 100 C and ff at 1.95 V and -40 C lie beyond the channel's 1.71 to 1.89 V and 0 to 85 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Repair
# Some margin on both, because the flow repairs against estimated parasitics and
# flow/run.sh then times each corner on its own extraction.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Route
# Global routing has found the pin access points already, and finding them again
# costs the detailed router half its time on this block.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1

# Corner extractions for the sign-off timing
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/extract.tcl
