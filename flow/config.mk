# lna_cal through the kit's stock OpenROAD flow (ORFS), platform ihp-sg13g2. Run it with flow/Makefile.
export DESIGN_NAME = lna_cal
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LNA_CAL_RTL ?= $(abspath $(FLOW_DIR)/../rtl/lna_cal.sv)

export VERILOG_FILES = $(LNA_CAL_RTL)
export SDC_FILE      = $(FLOW_DIR)lna_cal.sdc
export LNA_CAL_SDC   = $(FLOW_DIR)lna_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# core 100 um square, 20 um inside the die for the power ring
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the tree is bound by Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# port budgets follow the built tree: the SDC is read again after it, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl

export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
# no metal fill, pictures or per-step metrics: nothing a block of a few hundred cells needs
export USE_FILL = 0
export SKIP_REPORT_METRICS = 1
