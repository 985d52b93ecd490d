# txpll_ctrl on sky130hd
export PLATFORM = sky130hd
export DESIGN_NAME = txpll_ctrl

FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))
RTL_DIR := $(realpath $(FLOW_DIR)/../rtl)

export VERILOG_FILES = $(foreach part,sync gray_count regs mash pre_count trim lock_detect monitor ssc seq ctrl,$(RTL_DIR)/txpll_$(part).sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave adders to ABC with a delay target, since the kit's full-adder
# chains were 3 ns too slow at the slow corner
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 3000

# Time both corners in every step, so that repair sees slow setup and fast
# hold. The kit has no slow view at 1.71 V, so the slow corner is the one at
# 1.60 V and 100 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Keep a site free on each side of every cell, in placement and in
# legalisation, so that the detailed router reaches the pins with fewer met1
# violations between neighbours
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Routing on met1 to met4, since met5 carried no signal wire and holds the
# power straps
export MAX_ROUTING_LAYER = met4
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Take the access points that global routing stored, because the detailed
# router would otherwise spend as long again finding the same ones
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1

# Pad every tie cell before each legalisation, and write the report by corner
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# Move the ratio register ahead of the clock tree, then repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/ratio_clock.tcl
