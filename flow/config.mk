GUIMON_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GUIMON_ROOT     := $(abspath $(GUIMON_FLOW_DIR)/..)
GUIMON_LIBS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = guimon_ctrl
export DESIGN_NICKNAME = guimon_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(GUIMON_ROOT)/rtl/guimon_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GUIMON_FLOW_DIR)/constraint.sdc

# both corners are repaired in the flow, and the margin covers sign-off's timing of one corner
# at a time. the 100 C corners are timed after the flow only
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(GUIMON_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(GUIMON_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# a small core with room for the 41 pins
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.55

# the stock port buffer held to its footprint cannot drive fclk's 0.1 pF
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

export NUM_CORES = 2
