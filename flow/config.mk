export DESIGN_NAME     = lyspod_top
export DESIGN_NICKNAME = lyspod_top
export PLATFORM        = asap7

FLOW_DIR    := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# SOURCES
# lyspod_top holds lyspod_logic and the 16:8 transmit stage. The simulation checks drop out under SYNTHESIS.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(wildcard $(PROJECT_DIR)/rtl/*.sv)
export SDC_FILE           = $(FLOW_DIR)constraints.sdc
export LYSPOD_SDC         = $(SDC_FILE)

# CELLS
# The slice is built on ASAP7's low-threshold devices, and the logic uses the kit's LVT cells (the lane's
# flops are DFFHQNx1_ASAP7_75t_L too). On RVT cells at the slow corner a flop alone, 87 ps clock to output
# and 34 ps setup, does not fit the 125 ps half-cycle path between a DQ's two sampler clocks.
export ASAP7_USE_VT = LVT

# CORNERS
# The platform defaults to the fast corner. Synthesis runs on the slow one, and every later step repairs
# both.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10
# The SDC carries the 5 % cell derate, so the flow repairs against derated timing; 10 ps more of setup
# covers the step from global-route estimates to the extracted parasitics of the final report.
export SETUP_SLACK_MARGIN = 10

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# At 40 % utilisation the logic routes without the placer's routability passes, which cost minutes.
export GPL_ROUTABILITY_DRIVEN = 0
# One site of padding on each side of every cell. With abutted cells the pin access of global routing
# took 11.5 CPU minutes, because each cell's access points are worked out against its neighbours' pins;
# padded, 0.8 minutes, and detailed routing about 5 minutes less.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Before placement the reset net (rst_n) is one unbuffered net on every register, and the floorplan's
# setup repair spent minutes on its recovery paths without moving them. The buffers come from
# repair_design during placement, so the floorplan repair is skipped.
export REMOVE_ABC_BUFFERS = 1

# TIMING REPAIR AFTER THE TREE
# The port budgets are taken at the mean register clock arrival, which exists only once the tree is
# built, so the SDC is read again before repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ROUTING
# Global routing computes the pin access points and stores them in the database; the detailed router would
# compute them again, which took 24 CPU minutes of one routed run. DETAILED_ROUTE_ARGS replaces the whole
# argument list of the flow's detailed_route call, so it holds the flow's own arguments for this platform
# (the end iteration of DETAILED_ROUTE_END_ITERATION, -verbose 1 and -drc_report_iter_step 5) and adds
# -no_pin_access.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# DERATED CORNER REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)derated_timing.tcl
