FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = madra_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/madra_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The built-in Verilog reader rejects the RTL's functions with return statements.
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 400000

# TIMING CORNERS
# The flow repairs against both; ss at 1.60 V and 100 C and ff at 1.95 V and -40 C lie outside
# the supply and temperature range on both sides.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# Padding the cells in placement took the first routing pass from about 2800 violations to about
# 2000 and shortened the detailed routing by a third.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/conb_padding.tcl
