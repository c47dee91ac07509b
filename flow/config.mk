# Calibration logic flow configuration

export DESIGN_NAME = vr_cal
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Read the SystemVerilog with slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/vr_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/vr_cal.sdc

# Time the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.5

# Repair timing once the tree is built, against port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export VR_CAL_SDC = $(FLOW_DIR)/vr_cal.sdc
export HOLD_SLACK_MARGIN = 0.1

# Pad tie cells at every legalisation
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# Report both corners after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl

# Fix the detailed router's seed and the thread count
export OR_SEED = 1
export NUM_CORES = 2
