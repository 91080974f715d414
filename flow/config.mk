ifndef PROJECT_DIR
  PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
export PROJECT_DIR

export DESIGN_NAME = probe_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/probe_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/probe_ctrl.sdc

# timing corners
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# reports
export SKIP_REPORT_METRICS   = 1
export REPORT_CLOCK_SKEW     = 0
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
export EQUIVALENCE_CHECK     = 0
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corner_report.tcl
