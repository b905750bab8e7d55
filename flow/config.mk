# tdc_ctrl through the ORFS flow on sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = tdc_ctrl
export DESIGN_NICKNAME = tdc_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/tdc_ctrl.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast corners for repair. The kit has no view at 1.62 V and 125 C, so the
# nearest ones stand in: ss at 1.60 V and 100 C, ff at 1.95 V and -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.6

export NUM_CORES ?= 1
