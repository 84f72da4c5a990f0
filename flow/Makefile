# majclk_ctrl through OpenROAD-flow-scripts on ihp-sg13g2, with every output under WORK.
#
#   make -C flow                       # the whole flow into build/flow/ (from the project's root)
#   make -C flow WORK=/abs/or/rel/dir  # elsewhere; a relative WORK counts from the project's root
#   make -C flow UPTO=floorplan        # stop after an ORFS stage (synth, floorplan, place, cts,
#                                      # grt, route; default finish): benches/flow.py --through
#   make -C flow clean WORK=...        # remove that run
#
# ORFS writes WORK/{logs,objects,reports,results}/ihp-sg13g2/majclk_ctrl/base/; the final
# products are results/.../6_final.{odb,gds,v,spef,sdc} and 1_2_yosys.v. benches/flow.py runs
# this and reads them.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT     := $(abspath $(FLOW_DIR)/..)
WORK     ?= build/flow
UPTO     ?= finish
WORK_ABS := $(abspath $(if $(filter /%,$(WORK)),$(WORK),$(ROOT)/$(WORK)))

ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set: it names OpenROAD-flow-scripts' flow/ folder)
endif

ORFS = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(FLOW_DIR)/config.mk FLOW_DIR=$(FLOW_DIR) \
       WORK_HOME=$(WORK_ABS)

.PHONY: all clean
all:
	mkdir -p $(WORK_ABS)
	$(ORFS) $(UPTO)

clean:
	rm -rf $(WORK_ABS)/logs $(WORK_ABS)/objects $(WORK_ABS)/reports $(WORK_ABS)/results
