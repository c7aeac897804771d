# ----------------------------------------------------------------------
# config.mk  ORFS configuration of trim_sar on sky130hd
# ----------------------------------------------------------------------
TRIM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = trim_sar
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(abspath $(TRIM_FLOW_DIR)/../rtl/trim_sar.sv)
export SDC_FILE           = $(TRIM_FLOW_DIR)/trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------
# The stock flow repairs a single corner unless both are listed.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.05

# ---- floorplan and placement -----------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
