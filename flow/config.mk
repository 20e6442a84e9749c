export DESIGN_NAME = sernap_logic
export PLATFORM = sky130hd

SERNAP_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SERNAP_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(sort $(wildcard $(SERNAP_FLOW)/../rtl/*.sv))
export SDC_FILE = $(SERNAP_FLOW)/sernap_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# without it, adders on sky130hd map to slow ripple chains
export SYNTH_ARGS = -noabc

# setup is repaired at the slow corner and hold at the fast one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SERNAP_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SERNAP_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# floorplan and placement
# a free site on each side of a cell eases pin access on met1
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing
# pin access runs once, and the stock antenna loop after detailed routing, which computes
# it again for every pass, is replaced by flow/antenna_repair.tcl
export FASTROUTE_TCL = $(SERNAP_FLOW)/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SERNAP_FLOW)/global_route.tcl
export PRE_DETAIL_ROUTE_TCL = $(SERNAP_FLOW)/pin_access.tcl
export POST_DETAIL_ROUTE_TCL = $(SERNAP_FLOW)/antenna_repair.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export OR_SEED = 7
