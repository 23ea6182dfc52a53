# flow/config.mk: guimon_ctrl through the kit's stock OpenROAD flow on sky130hd.
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (flow/run_flow.sh sets it);
# paths count from this file's folder.
GUIMON_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GUIMON_ROOT     := $(abspath $(GUIMON_FLOW_DIR)/..)
GUIMON_LIBS     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = guimon_ctrl
export DESIGN_NICKNAME = guimon_ctrl
export PLATFORM        = sky130hd

# The RTL, read by the flow's own synthesis (SystemVerilog through slang).
export VERILOG_FILES      = $(GUIMON_ROOT)/rtl/guimon_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GUIMON_FLOW_DIR)/constraint.sdc

# Timing at the slow and the fast corner of the cells (one corner each side
# of the specification's -40 C: 1.60 V slow, 1.95 V fast); the flow repairs
# both. A small hold margin covers the difference from a one-corner timer.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(GUIMON_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(GUIMON_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# About 120 cells: a small core with room for the 41 pins around it.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# Port buffers that drive the analog loads of the SDC (the stock choice,
# a delay buffer kept to its footprint, cannot drive fclk's load).
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

export NUM_CORES = 2
