# giasdc_cfg on the kit's stock OpenROAD flow (OpenRoad-flow-scripts in $FLOW_HOME,
# platform ihp-sg13g2). Read by the flow's Makefile (make -C $FLOW_HOME
# DESIGN_CONFIG=<this file>): paths count from this file's folder. Run it with `make flow`
# from the project's root (flow/flow.mk).
CFG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CFG_ROOT := $(abspath $(CFG_DIR)/..)

export DESIGN_NAME     = giasdc_cfg
export DESIGN_NICKNAME = giasdc_cfg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(CFG_ROOT)/rtl/giasdc_cfg.sv
export SDC_FILE      = $(CFG_DIR)/giasdc_cfg.sdc
# the same SDC, read again after the clock tree (SDC_FILE is unset by then)
export GIASDC_CFG_SDC = $(CFG_DIR)/giasdc_cfg.sdc

# Repair at both corners (the stock flow repairs one): slow 1.08 V 125 C, fast 1.32 V -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The flow's hold repair aims 50 ps past zero, so that sign-off timing one corner at a
# time (benches/flow.sh) still sees positive hold slack.
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# A tiny block: 6 flip-flops and a few gates (about 340 um2 of cells). The stock power grid sets
# the size: its TopMetal2 straps need a core over 54 um wide (PDN-0185 at 53 um), and its
# ring takes the 17.5 um margin around the core. A 65 um core in a 100 um die.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY    = 0.60

# Clock tree: IHP's Liberty limits fanout to 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Port budgets follow the built tree: the timing repair after the tree runs in
# post_cts.tcl, after the SDC has been read again with the tree's latencies.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CFG_DIR)/post_cts.tcl

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and a
# global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(CFG_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CFG_DIR)/fastroute.tcl

# Fill without decap cells (the stock list has sg13g2_decap_4 and _8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
