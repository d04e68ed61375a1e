export DESIGN_NAME = correction
export PLATFORM    = sky130hd

# Paths count from this file, so the flow also runs on a copy of rtl/ and flow/
SOURCE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(SOURCE_ROOT)/rtl/correction.sv
export SDC_FILE           = $(SOURCE_ROOT)/flow/correction.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The slow cells are slower at -40 C than at 100 C (an inverter by about 20 % at 1.60 V), so the slow view
# is the cold one. Both views lie outside the 1.71 to 1.89 V supply.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
