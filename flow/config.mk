# ORFS configuration of the trim controller on sky130hd
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_controller
export DESIGN_NICKNAME = trim_controller
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/trim_controller.sv $(FLOW_DIR)/../rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/trim_controller.sdc

# Slow and fast corners. The macro's logic supply runs from 1.71 to 1.89 V
# and -20 to 70 C, inside the span of these two views.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and supply
export CORE_UTILIZATION = 40
# The grid puts a met4 strap and its via stack on the core's edge, so the
# core keeps 4 um from the die to stay clear of the met3 pins on the edge.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PWR_NETS_VOLTAGES = vdd 1.8
export GND_NETS_VOLTAGES = vss 0.0

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Per-corner figures of the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
