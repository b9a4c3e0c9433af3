# cicada_ctrl on sky130hd, for the stock ORFS Makefile (flow/run.sh)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB_DIR := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = cicada_ctrl
export DESIGN_NICKNAME = cicada_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cicada_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The stock flow repairs only the corners that it loads, so it gets the two that the bench times
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
