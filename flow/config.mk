# aurim_cal flow settings

AURIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = aurim_cal
export DESIGN_NICKNAME = aurim_cal
export PLATFORM = sky130hd
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(AURIM_ROOT)/rtl/aurim_cal.sv
export SDC_FILE = $(AURIM_ROOT)/flow/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40

# Run
export NUM_CORES = 2
