# The data slice's logic through the stock ORFS flow on asap7, and a picture of the result.
#
#   make -f flow/Makefile [WORK=DIR]        synthesis, floorplan, place, CTS, route, finish, PNG
#   make -f flow/Makefile clean             remove WORK
#
# WORK (default build/flow) becomes the flow's WORK_HOME: results, logs, reports and objects all
# stay there, outside git. The flow runs at most 2 threads. The PNG of the routed layout is
# written to PNG (default docs/plots/flow_layout.png) by flow/layout_png.py with KLayout.
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
WORK   ?= build/flow
PNG    ?= docs/plots/flow_layout.png
WORKA  := $(abspath $(WORK))
RESULTS = $(WORKA)/results/asap7/dq_logic/base

ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(ROOT)/flow/config.mk DQ_ROOT=$(ROOT) WORK_HOME=$(WORKA) NUM_CORES=2

.PHONY: all flow png clean
all: png

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	$(ORFS) finish

png: flow
	$(PYTHON_EXE) $(ROOT)/flow/layout_png.py $(RESULTS)/6_final.gds $(abspath $(PNG))

clean:
	rm -rf $(WORKA)
