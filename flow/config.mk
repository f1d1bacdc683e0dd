# lna_cal through the kit's stock OpenROAD flow (ORFS), platform ihp-sg13g2. Run it with flow/Makefile.
export DESIGN_NAME = lna_cal
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LNA_CAL_RTL ?= $(abspath $(FLOW_DIR)/../rtl/lna_cal.sv)

export VERILOG_FILES = $(LNA_CAL_RTL)
export SDC_FILE      = $(FLOW_DIR)lna_cal.sdc
export LNA_CAL_SDC   = $(FLOW_DIR)lna_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# area-driven mapping: the block's budget is counted in cells
export ABC_AREA = 1

# core 120 um square, 20 um inside the die for the power ring
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 20 20 140 140
export PLACE_DENSITY = 0.6

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# the flow's last hold slack was within 25 ps of the bench's (signoff help closing)
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# the tree is bound by Liberty's fanout limit of 8; no dummy loads (a 100 MHz tree needs no balancing cells).
# lna_cal 0404b0f with cmp_out registered (58 sinks), flow runs: at 100 um between buffers the root drove 16
# leaf buffers; at 50 um no pin was over its fanout limit
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load
# port budgets follow the built tree: the SDC is read again after it, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
# no metal fill or per-step metrics: nothing a block of a few hundred cells needs
export USE_FILL = 0
export SKIP_REPORT_METRICS = 1
