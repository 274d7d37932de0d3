TRIM_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = lm_trim
export PLATFORM    = sky130hd

# The flow reads the SystemVerilog through Yosys's built-in slang frontend
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TRIM_DIR)/../rtl/lm_trim.sv
export SDC_FILE      = $(TRIM_DIR)/lm_trim.sdc

# TIMING CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
