# ----------------------------------------------------------------------------
# config.mk   controller through the stock flow on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE           = $(FLOW_DIR)/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 10 10 90 90
export PLACE_DENSITY = 0.5

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Route
# Detailed routing reuses the pin access that global routing has just
# computed, which saves two minutes. Cells added or changed by repairs after
# global routing (antenna diodes included) were not tried with this option.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1
