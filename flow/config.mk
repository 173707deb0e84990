# Calibration logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = offset_calibration
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/offset_calibration.sv
export SDC_FILE           = $(FLOW_DIR)/offset_calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both library corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# Size the core
# At 40% the core is about 115 um square, which leaves the resizer and the
# router room and holds several met4 and met5 straps of the power grid
# (27.2 um pitch).
export CORE_UTILIZATION = 40
