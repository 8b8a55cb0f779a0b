# ORFS design configuration of the data slice's logic on asap7 (read by flow/Makefile, which sets
# DQ_ROOT to the project's root). Every product goes under WORK_HOME, which flow/Makefile points
# into build/.
export PLATFORM        = asap7
export DESIGN_NAME     = dq_logic_top
export DESIGN_NICKNAME = dq_logic

# Synthesis: every RTL file through the slang front end built into Yosys, at Width 16.
export VERILOG_FILES      = $(sort $(wildcard $(DQ_ROOT)/ip/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = Width 16
export SDC_FILE           = $(DQ_ROOT)/flow/dq_logic.sdc

# Corners: synthesis maps on the slow (WC) Liberty; placement, repair and the final timing load
# the slow and the fast Liberty together.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Floorplan and placement: 40 % of the core in cells, a site of space either side of each cell.
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 1
export PLACE_DENSITY     = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing: the layers and the per-layer capacity adjustments of flow/fastroute.tcl (M2 and
# M3 derated further than the platform's 25 %, to move wire up to M4 and M5).
export FASTROUTE_TCL = $(DQ_ROOT)/flow/fastroute.tcl
# Routing on M2 to M5 (signals; the clock on M4 and M5), not up to the platform's M7: M6 and M7
# held 0.2 % of the global routes' usage with M7 on top, and the detailed router searches two
# layers fewer without them.
export MAX_ROUTING_LAYER = M5

# Timing repair after the clock tree runs in flow/post_cts.tcl, once the port budgets count from
# the built tree; hold is repaired with a margin of 25 ps at both corners. Setup repair works on
# the worst 10 % of the violating endpoints, without its last-gasp pass (the rows judge the worst
# slack; the rest only costs time).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DQ_ROOT)/flow/post_cts.tcl
export DQ_SDC                 = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 25
export TNS_END_PERCENT        = 10
export SKIP_LAST_GASP         = 1

# The final report's OpenROAD run also writes each corner's slack and the derate in force.
export POST_FINAL_REPORT_TCL = $(DQ_ROOT)/flow/final_corners.tcl

# The floorplan's OpenROAD run writes the derates that its timing applied (2_derate.rpt), which
# bench/flow.py reads before placement.
export POST_FLOORPLAN_TCL = $(DQ_ROOT)/flow/floorplan_derate.tcl

# ABC maps for the fastest clock (2 GHz), not for the first one in the SDC; adders are left to
# Yosys's own carry-lookahead mapping and ABC (the platform's map makes ripple chains of HA cells).
export ABC_CLOCK_PERIOD_IN_PS = 500
export ADDER_MAP_FILE =

# Cells left out: the platform's list (asap7 config.mk: the sub-1x cells, scan flops and clock
# gates), and DFFHQx4, which Yosys takes for every register without reset (the kit's only
# rising-edge flop with a true Q output); the kit's DFFHQNx1 takes its place, a fifth smaller, ABC
# merging most of its output inversions into the logic. 'override', since the platform's
# config.mk, read after this file, sets the list.
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_*

# The kit's LVT cells alone, the threshold flavour of the slice's devices: synthesis and repair
# choose among them, and every OpenROAD step loads ten Liberty files (five a corner), not twenty.
export ASAP7_USE_VT = LVT
