FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_fsm.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75

# the stock flow repairs every corner listed here
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
