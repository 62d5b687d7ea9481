# ----------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the test counter
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT  := $(abspath $(FLOW_DIR)/..)
LIBERTY  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = epilot_counter
export PLATFORM           = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT)/rtl/epilot_counter.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export WORK_HOME         ?= $(PROJECT)/build/flow

# Keeps the counters from mapping to chains of half adders
export SYNTH_ARGS         = -noabc

# Repair at both corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1

export CORE_UTILIZATION   = 35
export NUM_CORES          = 2
export OR_SEED            = 1
