# The data slice's logic through the stock ORFS flow on asap7, and a picture of the result.
#
#   make -f flow/Makefile floorplan [WORK=DIR]  synthesis and the floorplan alone, with the read-back of
#                                           the derate that the floorplan's timing applied
#   make -f flow/Makefile flow [WORK=DIR]   synthesis, floorplan, place, CTS, route, finish
#   make -f flow/Makefile png [WORK=DIR]    the PNG of the routed layout of a finished flow in WORK
#   make -f flow/Makefile [WORK=DIR]        both, the flow first
#   make -f flow/Makefile clean             remove WORK
#
# WORK (default build/flow) becomes the flow's WORK_HOME: results, logs, reports and objects all
# stay there, outside git. Every OpenROAD step runs with FLOW_THREADS threads (ORFS's NUM_CORES):
# 4, a fixed count, never the machine's core count; the detailed router is the step that uses them
# (docs/flow.md, Cost: the detailed route at 2, 4 and 8 threads on one global route gave the same
# route at each). The flow bench (bench/flow.py) runs the `flow` target alone; the PNG is not part
# of it. `png` draws WORK's final GDS with KLayout (flow/layout_png.py) into PNG (default
# docs/plots/flow_layout.png); the project Makefile's
# `flow-png` calls it on the folder of a flow bench run.
#
# The steps up to the routed layout run with SKIP_REPORT_METRICS=1: ORFS's report_metrics, which
# times the design at every stage for its own reports, is left out there; the final report's step
# (6_report), whose report_metrics writes 6_finish.rpt, runs with it as ORFS sets it.
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
WORK   ?= build/flow
PNG    ?= docs/plots/flow_layout.png
WORKA  := $(abspath $(WORK))
RESULTS = $(WORKA)/results/asap7/dq_logic/base
FLOW_THREADS := 4
# OpenMP's idle threads sleep at once instead of spinning (libgomp's default spins for a while
# before it sleeps): on a shared, oversubscribed machine the spinning cost CPU time and wall time
# and changed no result (docs/flow.md, Cost: OpenMP's wait policy). Exported to every step.
export OMP_WAIT_POLICY := PASSIVE

ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(ROOT)/flow/config.mk DQ_ROOT=$(ROOT) WORK_HOME=$(WORKA) NUM_CORES=$(FLOW_THREADS)

.PHONY: all floorplan flow png clean
all: flow
	$(MAKE) --no-print-directory -f $(ROOT)/flow/Makefile png WORK=$(WORKA) PNG=$(abspath $(PNG))

floorplan:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	$(ORFS) SKIP_REPORT_METRICS=1 floorplan

flow:
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	$(ORFS) SKIP_REPORT_METRICS=1 route
	$(ORFS) finish

png:
	@test -f $(RESULTS)/6_final.gds || { echo "no $(RESULTS)/6_final.gds: run the flow first" >&2; exit 1; }
	$(PYTHON_EXE) $(ROOT)/flow/layout_png.py $(RESULTS)/6_final.gds $(abspath $(PNG))

clean:
	rm -rf $(WORKA)
