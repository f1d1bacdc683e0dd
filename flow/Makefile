# lna_cal from RTL to GDS with the kit's stock flow (ORFS at $(FLOW_HOME)). From the project's root:
#   make -C flow              the whole flow, then build/gds/lna_cal.gds and build/lef/lna_cal.lef
#   make -C flow clean        removes the work folder
# LNA_CAL_RTL=FILE runs another copy of the module (a path from the project's root, or absolute); FLOW_WORK=DIR
# moves the work folder (default build/flow/work).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW_DIR)/..)
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= $(ROOT)/build/flow/work
# one thread: CI's two cores are shared with the other benches
NUM_CORES ?= 1
RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/lna_cal/base

# yosys-abc hangs under a long TMPDIR
ORFS = cd $(FLOW_WORK) && env TMPDIR=/tmp NUM_CORES=$(NUM_CORES) $(MAKE) --no-print-directory \
	-f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(FLOW_WORK) \
	DESIGN_CONFIG=$(FLOW_DIR)/config.mk $(if $(LNA_CAL_RTL),LNA_CAL_RTL=$(abspath $(if $(filter /%,$(LNA_CAL_RTL)),,$(ROOT)/)$(LNA_CAL_RTL)))

.PHONY: all clean
all:
	@case "$(FLOW_WORK)" in $(FLOW_HOME)*) echo "flow: FLOW_WORK is inside FLOW_HOME" >&2; exit 1;; esac
	mkdir -p $(FLOW_WORK) $(ROOT)/build/gds $(ROOT)/build/lef
	$(ORFS) finish
	$(ORFS) generate_abstract
	cp $(RESULTS)/6_final.gds $(ROOT)/build/gds/lna_cal.gds
	cp $(RESULTS)/lna_cal.lef $(ROOT)/build/lef/lna_cal.lef

clean:
	rm -rf $(FLOW_WORK)
