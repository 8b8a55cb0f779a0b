# The logic through the stock OpenROAD flow (asap7)

`make -f flow/Makefile flow [WORK=DIR]` takes the slice's logic (`ip/rtl/*.sv`, top `dq_logic_top`
at Width 16) through the ORFS flow of `$FLOW_HOME` on its asap7 platform, every OpenROAD step at a
fixed 4 threads. The sign-off bench `flow` (`python -m bench.flow`) runs it afresh in its own run
folder in two calls, `make -f flow/Makefile floorplan` (synthesis and the floorplan, whose OpenSTA
timing writes the derate read-back) and, only when the derate read back is the specification's,
`make -f flow/Makefile flow` (placement to the final report; ORFS's file targets take it on from
the floorplan's products), and prints the figures of the `flow_*` rows (the derate read back
before placement, below); it draws no picture and needs none. The
routed layout's PNG is a make target of its own: `make flow-png [FLOW_WORK=DIR]` (flow/Makefile's
`png` on a finished flow's folder, by default that of `signoff sim signoff/dataslice.toml flow
--corner tt -j 1`) writes `docs/plots/flow_layout.png`.

The newest runs are the flow bench's runs of commits bae2374 and 59ee33b (the derate read back
before placement, and OpenMP's wait policy, below): every figure of the flow as in the clean-clone
sign-off run of commit e07a62d to the last digit. Before them, the newest run was the flow point of the clean-clone sign-off run of commit e07a62d (`bash
.ci/run`, CI=true, empty HOME, 8 cores; cpu_s_point 2501.4, 1,528 s wall), on the same logic as
commit 192f5f4 (the slew code): its slacks are those of the first section below to the last digit
(ss setup +0.0324, hold +0.0303, ff setup +0.2022, hold +0.0220 ns), as in the run of commit
ab98669, and `docs/plots/flow_layout.png` is its layout (`make flow-png` on its flow folder). The first section below is of commit 192f5f4. The
figures of the thread-count run, below, are of the logic of commit cb624d9 (ip/rtl as it is at that
commit). The logic changes after it; a later ip/rtl gives figures of its own, and the older runs
further down are each of the logic that they name.

## The derate read back before placement (commit bae2374)

The SDC's derate (`set_timing_derate -early 0.95`, `-late 1.05`: the 5 % of the specification's
sign-off paragraph, "no negative slack at slow and fast corners with a 5% derate") used to be read
only from the final timing's own `write_sdc`, after the detailed route. A slip in it (the planted
fault `flow_derate_slip`: 0.995 and 1.005) then cost a whole flow before row flow_derate could fail.
Now the floorplan's OpenROAD run, the first step of the flow that times the design with its SDC
(the floorplan's own setup repair), reads the derate back through OpenSTA, and the flow stops
there when it is not the specification's:

- `flow/floorplan_derate.tcl` (ORFS's `POST_FLOORPLAN_TCL`) writes `reports/.../2_derate.rpt`: the
  run's units; the `set_timing_derate` lines of its own `write_sdc` (every derate that OpenSTA
  holds, on cell and net delays, clock and data paths); for each side (late: `report_checks
  -path_delay max`, early: `min`) and Liberty corner (slow, fast) the worst path of each path group
  with its input pins; and for each cell stage of those paths `report_dcalc` from its input to its
  output pin, the delay calculator's delay before any derate.
- `meas/flow_reports.py` reads it (`parse_readback`): each cell stage's delay in the path over its
  delay calculator's delay, on the path's own edges, is the cell derate that OpenSTA applied;
  `check_readback` fails unless every stage's ratio is the `write_sdc` factor of its side within
  1e-4 (both delays are printed to 5 digits after the point; stages under 1 ps and stages whose
  cell has conditional arcs of different delays on those edges are left out). `derate_is` holds
  the lines to the specification: every early factor 0.95 and every late factor 1.05, on cell and
  net delays, clock and data paths, rising and falling, and no cell check derate.
- `bench/flow.py` runs `make -f flow/Makefile floorplan`, reads the read-back (a missing, cut,
  garbled or self-contradicting one fails the bench, exit 1), and when `derate_is` does not hold
  it prints `derate_pct` from the read-back alone, each other figure as `detail: NAME not run (the
  flow stopped before placement)` with no value, and exits 0: signoff then finds those rows not
  measured (`signoff help spec`: a row whose figure is not printed fails) and judges flow_derate on
  the figure. Otherwise it runs `make -f flow/Makefile flow`, and `derate_pct` is the smaller of
  the read-back's and the final timing's.

What the read-back does not see: at the floorplan nothing is placed, so every net delay is zero
and the clock is ideal (no tree yet); the net and clock-path derates are read from `write_sdc`
alone there, and only cell delays on data paths are also measured as applied. The final timing's
figure is still read from its own `write_sdc` only, as before.

Runs (each `signoff sim signoff/dataslice.toml flow -j 1`; the flow's figures are the flow's own,
OpenSTA's in the final report's run on the extracted parasitics; cost from the bench's
`cpu_s_point` and its `detail: ... s wall` lines; no ngspice runs in this bench, so it has no
device-iterations):

| run | read back after the floorplan | figures | CPU s (cpu_s_point) | wall s |
|---|---|---|---|---|
| clean, `--out build/sim-flow-clean`, commit bae2374 | write_sdc 0.95 / 1.05, 5.0000 %; cell derate applied 1.05000 late (32 stages at slow, 10 at fast), 0.95000 early (6 and 6) | ss setup +0.0324, hold +0.0303, ff setup +0.2022, hold +0.0220 ns, 0 violations, derate_pct 5 (read-back 5, final timing 5): every row met | 2,766.8 (79 of it to the read-back) | 1,902 (84 to the read-back) |
| fault, on a copy of commit c32f49c's tree under build/ with `tests/faults/flow_derate_slip.patch` applied (`git apply`), `--out build/sim-flow-fault` | write_sdc 0.995 / 1.005, 0.5000 %; applied 1.00500 late, 0.99500 early, the same stages | derate_pct = 0.5000; flow_derate missed (0.5 %, at least 5); the other five rows not measured (not run); the bench exited 0 | 123.0 | 129 (the whole `signoff sim` 132) |
| fault again, the same on a copy of commit 8cc9986's tree (OMP_WAIT_POLICY=PASSIVE exported), `--out build/sim-flow-fault` in that copy | the same | the same: derate_pct = 0.5000, flow_derate missed, the other five rows not measured | 116.4 | 114 (the whole `signoff sim` 116) |

The same logic and flow settings as the clean-clone sign-off run of commit e07a62d, whose flow
slacks the clean run gives to the last digit (7,708 cells without fill and tap cells, 982.0 um^2,
0 max slew, capacitance and fanout violations, no unconstrained endpoint; the detailed route 0
violations after 1,415, 123, 36, 0, 27,852 um of wire, 70,866 vias). The fault's rerun of the flow
cost 47.3 CPU minutes (2,836 CPU s, about 80 % of it in the detailed router) in the clean-clone run of
commit 84b14c7 (Known here: sign-off, ngspice, ASAP7 and the flow, Budget and cost) and 35.3 in
that of commit e07a62d (README, Performance); here 123 CPU s (2.1 CPU minutes) and 129 s of wall,
synthesis and the floorplan's four steps, on a machine under a load of 11 to 17 from other work
(the same part of the clean run took 79 CPU s at about the same load: the difference is the load).
Before commit bae2374 the fault ran the whole flow and printed derate_pct = 0.5 from the final
timing with every other figure (planted slip, in the older runs below).

## The slew code's run (commit 192f5f4)

`signoff sim signoff/dataslice.toml flow -j 4` on commit 192f5f4 (the logic with the driver's slew
code: two register flops and two output flops set by the reset synchroniser, `docs/logic.md`;
flow/ as at commit 9cf2d4f but `slew_o[*]` among the SDC's controller outputs; the flow in that
run's folder spec/flow/tt/flow). The figures are the flow's own (OpenSTA in the final report's
run, on the extracted parasitics of the routed layout, the 5 % derate in force; the router's log):

| figure | value | row |
|---|---|---|
| setup_slack_ss_ns | +0.0324 | flow_setup_ss: met (at least 0) |
| hold_slack_ss_ns | +0.0303 | flow_hold_ss: met |
| setup_slack_ff_ns | +0.2022 | flow_setup_ff: met |
| hold_slack_ff_ns | +0.0220 | flow_hold_ff: met |
| route_violations | 0 | flow_violations: met |
| derate_pct | 5 | flow_derate: met |

The final report's checks: 0 max slew, 0 max capacitance and 0 max fanout violations, no
unconstrained endpoint. Size: 7,708 cells without fill and tap cells (924 sequential cells, 261
tie cells, 446 timing-repair buffers), a design area of 982.0 um^2; against the sign-off run of
commit 8289ce0 (below): 5 cells, 4 sequential cells and 2 tie cells more (the output flops'
clear pins, tied where the other output flops tie their set pins). The synthesis maps the two
output flops to DFFASRHQNx1 with SETN on the synchroniser's output. The worst setup path at ss is
on clk2, the deserialiser's nibble counter into its last word's framing flag (`nib_q[2]` to
`last_hit_q`, +32.4 ps; +42.6 ps in the thread-count run below, from `nib_q[0]`); the four new
flops are on clk_i, off that path. The worst hold paths: ss `rst_ni` into the reset synchroniser
(a removal check, +30.3 ps); ff the transmit synchroniser's third stage into the serialiser (a
removal check, +22.0 ps), under the repair's 25 ps margin as before (Hold slack under the flow's
own repair margin, below). Cost: 1,600 s of wall time and 3,272 CPU s (cpu_s_point 3272.1) under
a load of 9 to 13 on 8 cores from other work; the detailed route (`python -m meas.route_log` on
its 5_2_route.log) at 4 threads 1,064 s of wall and 2,614 CPU s, 1,415, 123, 36 and 0 violations
after its four passes, 27,852 um of wire and 70,866 vias. The layout PNG
(`docs/plots/flow_layout.png`) is that of the sign-off run of commit e07a62d, on this logic.

## The sign-off run of commit 8289ce0 (the logic with its outputs cleared without a clock)

The flow point of the clean-clone sign-off run of commit 8289ce0 (`bash .ci/run`, empty HOME, 8
cores; the flow at 4 threads, on the logic of commit 2a7d0e3, whose flops that drive the logic's
outputs take an asynchronous clear, `docs/logic.md`): ss setup +0.0787 ns, hold +0.0429 ns; ff
setup +0.2018 ns, hold +0.0218 ns; 0 router violations; derate 5 %; max slew, capacitance and
fanout violations 0, unconstrained endpoints 0; 7,703 cells without fill and tap cells (259 tie
cells, 920 sequential cells, 421 timing-repair buffers), 987.0 um^2; 1,241 s of wall time and
3,403 CPU s (cpu_s_point 3403.4, 56.7 CPU minutes) on a machine slower than the one of the runs
below (the same run's lane points took 1.7 to 1.8 times the CPU of the run of commit fb89b88).
Every flow row met. The ff hold slack, +21.8 ps, still ends under the repair's 25 ps margin for the
reason of the section "Hold slack under the flow's own repair margin" below (found on the logic of
commit cb624d9; the hold stages were not printed again on this logic). The section after this one
is the thread-count run on the logic of commit cb624d9.

## The thread-count run: the flow bench at 4 threads (commit 4a3b74f, the logic of commit cb624d9)

`signoff sim signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-t4` on commit 4a3b74f
(ip/rtl as at commit cb624d9; flow/ with the settings of commit c75a035, its comments since and the
thread count of commit 4a3b74f; the flow itself in build/flow-t4/spec/flow/tt/flow). Each figure is
the flow's own (OpenSTA in the final report's OpenROAD run, with the extracted SPEF of the routed
layout and the 5 % derate in force; the router's log), not a sign-off timing of its own.

| figure | value | row |
|---|---|---|
| setup_slack_ss_ns (slow Liberty: SS, 0.63 V, 100 C) | +0.0426 | flow_setup_ss: met (at least 0) |
| hold_slack_ss_ns | +0.0237 | flow_hold_ss: met |
| setup_slack_ff_ns (fast Liberty: FF, 0.77 V, 0 C) | +0.2018 | flow_setup_ff: met |
| hold_slack_ff_ns | +0.0228 | flow_hold_ff: met |
| route_violations | 0 | flow_violations: met |
| derate_pct | 5 | flow_derate: met |

The same bench at 2 threads on commit cb624d9 (`signoff sim signoff/dataslice.toml flow --corner tt
-j 1 --out build/flow-t2`, flow/Makefile's `NUM_CORES=2` of that commit) gave every figure above to
the last digit: its 6_corners.rpt is the same as this run's line for line, its final DEF the same
byte for byte, its SPEF the same but for the date line. So did the clean-clone sign-off run of
commit fb89b88, whose ip/rtl and flow settings are those of commit cb624d9 (older runs, below).
This run's cost: cpu_s_point 3253.5 (54.2 CPU minutes), 1,144 s of wall, its detailed route 739 s
of wall and 2,674 CPU s (Cost, below, beside the run at 2 threads).

The final report's checks: 0 max slew, 0 max capacitance and 0 max fanout violations; check_setup
lists no unconstrained endpoint. The worst setup path at ss is on clk2 (`clk_rx_i`), the
deserialiser's nibble counter to its last word's framing flag (`nib_q[0]` to `last_hit_q`,
+42.6 ps); the transmit input `tx_word_i` into the serialiser +129.2 ps, the register read
+378.5 ps. At ff the worst is the transmit input into the serialiser (+201.8 ps; on clk2 `q_i`
into the entry register, +206.9 ps). The worst hold paths: ss +23.7 ps (`rst_ni` into the reset
synchroniser, a removal check), +41.6 ps (`zq_cmp_i` into ZQ's comparator register); ff +22.8 ps
(the deserialiser's `idx_q[6]` through an AOI21 into itself), +23.5 ps (the PRBS checker's
`errs_q[6]` into itself), +29.8 ps (the transmit side's reset synchroniser into the serialiser, a
removal check). Size (the final report): 7,429 cells without fill and tap cells (911 registers,
212 tie cells, 458 timing-repair buffers, 572 inverters, 83 clock buffers and 36 clock
inverters), a design area of 952.0 um^2 at 42 % utilisation; the detailed router: 7,424 nets,
27,927 um of wire (M2 10,057, M3 13,255, M4 3,939, M5 675 um) and 69,307 vias, with 1,457, 132,
47, 1, 1 and 0 violations after its six passes.

## Hold slack under the flow's own repair margin

The flow's cost cuts (the kit's LVT cells alone, commit 17e085a; routing on M2 to M5 and DFFHQNx1
in place of DFFHQx4, commit c75a035), with the logic's changes since, took the slow corner's setup
slack from +76 ps (the sign-off run of commit 32ed6cb) to +42.6 ps, and the hold slack after
routing is +23.7 ps at ss and +22.8 ps at ff (the thread-count run, logic of commit cb624d9): under the flow's own hold-repair
margin of 25 ps (`HOLD_SLACK_MARGIN = 25` in flow/config.mk). The rows ask for at least 0 and are
met; the margin is the flow's own aim, and it is not kept after routing. (The sign-off run of
commit 32ed6cb had +20.9 ps at ff, under it as well.)

Why the repair stops short of it, from the logs of the flow bench's run at 2 threads on commit
cb624d9 (build/flow-t2: 4_1_cts.log, 5_1_grt.log) and from `flow/hold_stages.tcl` (a diagnostic:
the hold slack as each repair saw it; `make -C $FLOW_HOME -f $FLOW_HOME/Makefile
DESIGN_CONFIG=$PWD/flow/config.mk DQ_ROOT=$PWD WORK_HOME=build/dr-2 NUM_CORES=1
HOLD_STAGE=cts|grt|final RUN_SCRIPT=$PWD/flow/hold_stages.tcl RUN_LOG_NAME_STEM=hold_STAGE run` with
the script of commit b485b0d, build/dr-2 being the same run's folder with its detailed
route rerun at 2 threads, the same route to the last via):

1. The repair after the clock tree (flow/post_cts.tcl: `repair_timing -setup_margin 0
   -hold_margin 25 -repair_tns 10 -skip_last_gasp -verbose`, placement-estimated parasitics)
   found no setup violation (RSZ-0098) and 199 endpoints under the hold margin (RSZ-0046), and
   inserted 191 hold buffers with one resize (RSZ-0032); its last line gives the worst hold slack
   as +25.015 ps, at `u_deser.idx_q[6]/D`. No RSZ-0064 ("Unable to repair all hold checks within
   margin") and no RSZ-0060 ("Max buffer count reached"): it did not stop for setup or at its
   buffer cap (ORFS's helper passes no `-max_buffer_percent`; 191 buffers are 2.6 % of the 7,429
   cells). It reached its margin and stopped there, as it is made to.
2. The global route's repair (the same command, global-route parasitics) found no setup and no
   hold violation (RSZ-0098, RSZ-0033: no endpoint under 25 ps); `hold_stages.tcl` at that stage
   gives a worst hold slack of +25.76 ps (`u_deser.hist_q[17]/D`, ff).
3. No repair runs after the detailed route in the stock flow: the final report times the routed
   layout with the SPEF that OpenRCX extracts, and on it the same endpoints lose 3 to 4 ps:

| endpoint (corner) | post-CTS repair's view (ps) | global route's view (ps) | final report (ps) |
|---|---|---|---|
| `rst_sync_q[0]/RESETN`, removal (ss) | +27.97 | +27.98 | +23.68 |
| `u_deser.idx_q[6]/D` (ff) | +25.02 | +26.11 | +22.83 |
| `u_chk.errs_q[6]/D` (ff) | +26.13 | +26.78 | +23.54 |
| worst over both corners | +25.02 | +25.76 | +22.83 |

Path by path (`hold_stages.tcl`'s clock-expanded paths, global route against final): on
`idx_q[6]` (launched and captured by the same flop) the data path is 3.9 ps shorter with the
extracted parasitics (the flop's clock to QN 39.61 against 37.00 ps, the AOI21 8.11 against
6.91 ps, the D pin's wire 0.07 against 0), and the hold time 0.6 ps less; the clock paths cancel
(the reconvergence credit, -10.63 against -8.01 ps, takes back the early and late spread of the
shorter clock path at both stages). On `rst_ni` into `rst_sync_q[0]` the input buffer (36.78
against 31.24 ps) and its wire (5.53 against 4.26 ps) are 7.1 ps shorter, the reference and
capture clocks give the path 1.9 ps back and the removal time 0.9 ps.

Cause: the paths under the margin are post-route only. The repair meets its margin on estimated
wire loads (the last time on the global route's), which for these short paths are larger than
the extraction after detailed routing, and no step repairs hold on the extracted parasitics. Not
changed here, since it would move the figures: a hold repair after the detailed route on the
extracted parasitics (an incremental detailed route after it), or a margin larger by what these
paths lose after routing (4 ps here); neither is tried.

## What the script does

| file | what |
|---|---|
| `flow/Makefile` | `floorplan`: ORFS's `floorplan` target (synthesis and the floorplan's four steps, with `SKIP_REPORT_METRICS=1`), the bench's first call; `flow`: calls the ORFS Makefile twice with `DESIGN_CONFIG=flow/config.mk`, `WORK_HOME=WORK` (default `build/flow`, outside git) and `NUM_CORES=$(FLOW_THREADS)`, a fixed 4 threads for every OpenROAD step (Cost: the thread count), with `OMP_WAIT_POLICY=PASSIVE` exported (Cost: OpenMP's wait policy): `route` with `SKIP_REPORT_METRICS=1`, then `finish` (fill and the final report, whose report_metrics writes `6_finish.rpt`); `png`: `flow/layout_png.py` on WORK's final GDS |
| `flow/config.mk` | the ORFS design configuration (below) |
| `flow/dq_logic.sdc` | the constraints (below) |
| `flow/floorplan_derate.tcl` | ORFS's `POST_FLOORPLAN_TCL`, at the end of the floorplan's OpenROAD run: writes `reports/.../2_derate.rpt` with the run's units, the `set_timing_derate` lines of its own `write_sdc`, the worst path of each path group late and early at each corner, and `report_dcalc` of each cell stage of those paths (the derate read back before placement, above) |
| `bench/flow_steps.py` | `python -m bench.flow_steps LABEL=FLOW_DIR ...`: each ORFS step's wall and CPU seconds from its own log's closing line, as a Markdown table a column pair a flow folder (Cost: OpenMP's wait policy); not run by the bench |
| `tests/cases/flow/cut_readback.py` | cuts a 2_derate.rpt down to a test case (the generator of `tests/cases/flow/readback_real_cut.rpt`) |
| `flow/post_cts.tcl` | ORFS's `POST_CTS_TCL`: `set ::clock_tree_built 1`, the SDC sourced again (its path comes in as `DQ_SDC`, since `SDC_FILE` is unset by then), `repair_timing_helper`, `detailed_placement` |
| `flow/final_corners.tcl` | ORFS's `POST_FINAL_REPORT_TCL`, in the final report's OpenROAD run (routed layout, its extracted SPEF read): writes `reports/.../6_corners.rpt` with the run's units, each corner's worst setup and hold path of each path group (`report_checks -scenes CORNER`), the worst slack over all corners, the unconstrained endpoints as OpenSTA's `check_setup -verbose -unconstrained_endpoints` lists them with a count line of their own, and the `set_timing_derate` lines of that run's own `write_sdc` |
| `flow/fastroute.tcl` | ORFS's `FASTROUTE_TCL`, sourced at the floorplan: the global router's layers and per-layer capacity adjustments (M2 0.55, M3 0.45, M4 up to the top routing layer, M5, 0.25, where the platform's script derates every layer by 0.25) |
| `flow/layout_png.py` | the final GDS drawn by KLayout (`$PYTHON_EXE`), metals M2 to M7, 700 x 700 pixels |
| `bench/flow.py`, `meas/flow_reports.py` | the bench and its report readers (tests: `tests/test_flow_reports.py`, `tests/test_flow_readback.py`) |
| `meas/route_log.py` | `python -m meas.route_log LOG`: a detailed route's wall and CPU seconds, its passes' violations and times, wire length, vias and thread count from its ORFS step log (tests: `tests/test_route_log.py`); not run by the bench |
| `flow/hold_stages.tcl` | a diagnostic through ORFS's `run` target on a finished flow folder, not run by the flow or the bench: the hold slack as the repair after the clock tree (placement parasitics), the global route's repair (global-route parasitics) and the final report (extracted SPEF) see it (hold slack under the flow's own repair margin, above) |

Steps, all stock ORFS: Yosys synthesis (slang front end built into Yosys, `VERILOG_TOP_PARAMS =
Width 16`, mapping on the slow Liberty: `CORNER = WC`), floorplan (with its own setup repair),
tap cells, power grid, global placement, resizing, detailed placement, clock tree (its own repair
skipped: `SKIP_CTS_REPAIR_TIMING = 1`, and `flow/post_cts.tcl` in its place), global route with
its repair, detailed route, fill, and the final report. From the floorplan on, every OpenROAD run
loads the slow and the fast Liberty as two corners (`CORNERS = slow fast`, `SLOW_LIB_FILES =
$(WC_NLDM_LIB_FILES)`, `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)`), so repair sees both. ORFS's
`report_metrics`, which times the design at the end of most steps for ORFS's own stage reports
(`2_floorplan_final.rpt` and the like; no row reads them), is left out up to the routed layout
(`SKIP_REPORT_METRICS=1` in flow/Makefile's first call); the final report's step runs it, and its
`6_finish.rpt` gives the bench the slew, capacitance and fanout counts.

Choices in `flow/config.mk`, each for a reason:
- The kit's LVT cells alone, the threshold flavour of the slice's devices (`ASAP7_USE_VT = LVT`):
  every OpenROAD step then loads ten Liberty files, not the twenty of LVT and SLVT (5.4 against
  11.3 CPU s a step, measured alone), and timing closes at both corners without SLVT since the
  receive side was pipelined for clk2 (figures below); RVT cells made the receive side's worst
  paths about 1.4 times as long as LVT cells in a comparison of synthesis alone, and on the
  receive side before its pipelining LVT alone left the fast corner 80 ps short after routing
  (docs/failures.md, logic flow).
- `DONT_USE_CELLS`: the platform's list (sub-1x cells, scan flops, clock gates) and `DFFHQx4`,
  which Yosys took for every register without reset (the kit's only rising-edge flop with a true Q
  output):
  the kit's DFFHQNx1 takes its place, a fifth smaller (synthesis 917.7 against 974.8 um^2 at
  commit 57bc169's logic; inverters 580 against 494, ABC merging most of the output inversions
  into the logic). Set with `override`, since the platform's config.mk, read after the design's,
  sets the list itself.
- `ADDER_MAP_FILE` empty: Yosys maps adders and comparators itself and ABC restructures them; the
  platform's map makes ripple chains of half adders (the deserialiser's 12-bit add and compare
  was a chain of about 20 cells). `ABC_CLOCK_PERIOD_IN_PS = 500`, the fastest clock.
- 40 % of the core in cells, placement density 0.55, a site of padding either side of each cell
  (a core of 55 % with density 0.62 and no padding made the detailed router dearer: docs/failures.md,
  the flow's cost at 20 CPU minutes a point).
- `FASTROUTE_TCL = flow/fastroute.tcl`: with the platform's uniform 25 % the global router put 92 %
  of the wire on M2 and M3 and the detailed router met its violations there (1,053 at 80 % of its
  first pass in a trial run on the working tree before commit fd9d6ba); M2 and M3 derated further move wire to M4 and M5
  (figures below).
- `MAX_ROUTING_LAYER = M5`: signals on M2 to M5 and the clock on M4 and M5, not up to the
  platform's M7; with M7 on top, M6 and M7 held 0.2 % of the global routes' usage (the flow
  bench's run of commit 17e085a), and the detailed router searches two layers fewer without them
  (docs/failures.md, the flow's cost at 20 CPU minutes a point).
- `HOLD_SLACK_MARGIN = 25` (ps; 10 before, when the fast corner's hold slack after routing was
  +3 ps), `TNS_END_PERCENT = 10` and `SKIP_LAST_GASP = 1`: setup repair on
  the worst tenth of the violating endpoints, without its last-gasp pass; the rows judge the worst
  slack, and the rest of the repair cost CPU time and gained nothing on it (attempts in
  docs/failures.md, logic flow).

Kit traps met: the fast Liberty's XOR, XNOR and half-adder cells carry a non-unate arc with no
condition that the slow Liberty lacks, and OpenSTA warns that it finds no match for it
(STA-1111); the conditional arcs, which both corners have, remain. Every asynchronous-reset register is the kit's
DFFASRHQNx1, whose unused set input takes a tie cell of its own: 259 tie cells in the flow bench's
run at commit 2a7d0e3 (`signoff sim signoff/dataslice.toml flow --corner tt -j 1`; 256
DFFASRHQNx1 in synthesis), since the flops whose outputs leave the logic take an asynchronous clear
from clk_i's reset synchroniser again (docs/logic.md); 212 from merge commit 57bc169, when the
controller domain's registers took a synchronous reset behind that synchroniser, 591 in the run of commit 17e085a, 911 in that of commit 5b6e03f.
Registers without reset map to DFFHQNx1 (DFFHQx4, Yosys's own choice, is left out, above).

## The constraints (`flow/dq_logic.sdc`, ps and fF)

- Clocks, as they run: `clk_i` 2000 ps (the controller's 500 MHz), `clk_tx_i` and `clk_rx_i`
  500 ps (2 GHz); uncertainty 20 ps for setup and 10 ps for hold on each.
- Derate: `set_timing_derate -early 0.95` and `-late 1.05`, on cell and net delays; it is carried
  in every stage's SDC, so repair works with it and the final timing applies it (the bench reads it
  back after the floorplan, before placement, and from the final timing's own `write_sdc`: the
  derate read back before placement, above).
- Drivers and loads: every input driven by the kit's BUFx4, every output loaded with 3 fF.
- Port budgets, each counted from the mean clock arrival at its domain's registers
  (`at_mean_arrival` of `/opt/signoff/sdc.tcl`: '-clock CLK' before the tree, a reference pin
  after it, which is why the SDC is sourced again after the tree):
  - controller ports: 600 ps outside each way (30 %); the register read is combinational from
    `reg_addr_i` to `reg_rdata_o` and keeps 800 ps inside; inputs hold 50 ps;
  - transmit ports (`tx_word_i`; `d_o` to tx_mux4, `tx_word_ready_o`): 200 ps outside each way
    (40 %);
  - receive ports: `q_i` from rx_demux, which holds q0..q3 steady around clk2's rising edge and
    changes them about half a period after it: arriving at most 250 ps and at least 100 ps after the
    edge; `rx_word_o`, `rx_valid_o`, `rx_word_idx_o`: 200 ps outside.
- Crossings, each bounded to one controller period (`set_max_delay 2000 -ignore_clock_latency`)
  with no hold check (`set_false_path -hold`), as the design makes them safe:
  - controller to receive side: `rx_en_q` (with `rst_ni`) resets the receive side's reset
    synchroniser, released through two flops of `clk_rx_i`; the alignment in use (the sequencer's,
    the trained or the register's) and the framing compares' static values from it are static
    while the receive side runs;
  - receive side to controller: `rx_done`, a register of `clk_rx_i`, passes two flops in the
    sequencer (`done_sync_q`); the deserialiser's bank is static once it is set, and the
    sequencer's scan reads it into word_align and prbs7_chk (both on `clk_i`) only after the two
    flops;
  - controller to transmit side: `tx_en_q` (with `rst_ni`) resets the transmit side's reset
    synchroniser, released through three flops of `clk_tx_i` (two before commit 2a7d0e3); `tx_prbs` (CTRL) is static through a
    burst.
  A bound, not a clock group, so that a crossing path that grows shows up as a failing path.

## Older runs (history: each superseded by the runs above)

Each run below is of the logic and the flow/ that it names, older than the runs above; none is
the page's current figure.

The clean-clone sign-off run of commit fb89b88 (`bash .ci/run`, empty HOME, 8 cores; the same flow
settings at 2 threads, on the logic with every state machine restarting from any state, ip/rtl as
at commit cb624d9) gave: setup +0.0426 ns and hold +0.0237 ns at the slow corner, setup +0.2018 ns
and hold +0.0228 ns at the fast corner, 0 router violations, derate 5 %, 26.6 CPU minutes (25.5 in
the planted derate slip's rerun, which missed row flow_derate as it should).
`docs/plots/flow_layout.png` is that run's layout (`make flow-png` on its flow folder; M2 to M6,
the power grid's straps on M5 and M6).

Before it, the flow bench's run of commit c75a035 (the logic of merge commit 57bc169: the
controller domain's reset synchroniser and the logic's outputs from flops, docs/logic.md; flow/ as
in commit c75a035): `signoff sim signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-E`
(the flow itself in build/flow-E/spec/flow/tt/flow). Each figure is the flow's own (OpenSTA in the
final report's OpenROAD run, with the extracted SPEF of the routed layout and the 5 % derate in
force; the router's log), not a sign-off timing of its own.

| figure | value | row |
|---|---|---|
| setup_slack_ss_ns (slow Liberty: SS, 0.63 V, 100 C) | +0.0348 | flow_setup_ss: met (at least 0) |
| hold_slack_ss_ns | +0.0246 | flow_hold_ss: met |
| setup_slack_ff_ns (fast Liberty: FF, 0.77 V, 0 C) | +0.2035 | flow_setup_ff: met |
| hold_slack_ff_ns | +0.0223 | flow_hold_ff: met |
| route_violations | 0 | flow_violations: met |
| derate_pct | 5 | flow_derate: met |

The final report's checks: 0 max slew, 0 max capacitance and 0 max fanout violations; check_setup
lists no unconstrained endpoint. The worst setup path at ss is on clk2, the deserialiser's nibble
counter to its framing flag (`nib_q` to `hit_q`, +34.8 ps); the transmit input `tx_word_i` into
the serialiser +131.1 ps, the register read +350.7 ps. At ff the worst is the transmit input into
the serialiser (+203.5 ps; on clk2 `q_i` into the entry register, +206.3 ps). The worst hold
paths: ff +22.3 ps (the sequencer's trained Vref into read_centre's), +23.6 ps (the serialiser),
+24.9 ps (the deserialiser's history); ss +24.6 ps (`rst_ni` into the reset synchroniser). Size
(the final report): 7,482 cells without fill and tap cells (910 registers, 212 tie cells, 464
timing-repair buffers, 583 inverters, 87 clock buffers and 35 clock inverters), a design area of
955.0 um^2 in a core of 2,286 um^2; global placement saw 25,339 pins, the detailed router 7,475
nets (27.9 mm of wire; M2 and M3 83 % of the global routes' usage, M4 9.6 % and M5 2.7 % of
their derated capacity used). An earlier run of the same settings (build/flow-C, on the tree of
commit c75a035 before two of config.mk's comments were reworded) gave every figure above to the
last digit and the same violations pass by pass.

Before, on the way there (docs/failures.md, the flow's cost at 20 CPU minutes a point, for each
run's cost):
- commit 17e085a (LVT alone, the stage metrics left out; the logic of commit df6edee),
  build/flow-A: ss setup +0.0648, hold +0.0287, ff setup +0.1730, hold +0.0229 ns, 0 violations,
  derate 5 %; 7,552 cells (591 tie cells), 975.0 um^2;
- merge commit 57bc169 (the logic's reset synchroniser and outputs from flops, flow/ as in commit
  17e085a), build/flow-B: ss setup +0.0466, hold +0.0231, ff setup +0.2055, hold +0.0243 ns, 0
  violations, derate 5 %; 7,533 cells, 1,010.0 um^2.

Before those, the flow bench's run of commit b6d805a (the logic's datapath registers without reset and its
counters and word aligner narrowed, docs/logic.md, resets and the logic's size; flow/ as in commit
5b6e03f): `signoff sim signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-a` (the flow
itself in build/flow-a/spec/flow/tt/flow). Each figure is the flow's own (OpenSTA in the final
report's OpenROAD run, with the extracted SPEF of the routed layout and the 5 % derate in force;
the router's log), not a sign-off timing of its own.

| figure | value | row |
|---|---|---|
| setup_slack_ss_ns (slow Liberty: SS, 0.63 V, 100 C) | +0.0773 | flow_setup_ss: met (at least 0) |
| hold_slack_ss_ns | +0.0286 | flow_hold_ss: met |
| setup_slack_ff_ns (fast Liberty: FF, 0.77 V, 0 C) | +0.1784 | flow_setup_ff: met |
| hold_slack_ff_ns | +0.0225 | flow_hold_ff: met |
| route_violations | 0 | flow_violations: met |
| derate_pct | 5 | flow_derate: met |

The final report's checks: 0 max slew, 0 max capacitance and 0 max fanout violations; check_setup
lists no unconstrained endpoint. The worst setup path at ss: the serialiser's count to
`tx_word_ready_o` (+77.3 ps); the worst on clk2 the deserialiser's nibble counter to its framing
flag (`nib_q` to `hit_q`, +91.5 ps). At ff the same output path (+178.4 ps; on clk2 `q_i` into the
entry register, +205.7 ps). The worst hold paths: ff +22.5 ps (the sequencer's alignment), +23.8 ps
(the serialiser), +24.0 ps (a bank register's hold of its own value); ss +28.6 ps (`rst_ni` into the
error map). Size (the final report): 7,501 cells without fill and tap cells (852 registers, 589 tie
cells, 398 timing-repair buffers, 76 clock buffers and 39 clock inverters), a design area of
974.0 um^2; global placement saw 25,451 pins and 7,180 nets, the detailed router 7,498 nets.

Before, the flow bench's run of commit 5b6e03f (the same flow/, every register with its reset):
`signoff sim signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-final1`: ss setup
+0.0679, hold +0.0308, ff setup +0.1803, hold +0.0227 ns, 0 violations, derate 5 %; 8,873 cells
(913 registers, 911 tie cells, 478 timing-repair buffers, 86 clock buffers, 38 clock inverters),
1,121 um^2, 8,865 nets and 29,855 pins in the router. Its worst setup path at ss was on clk2, the
deserialiser's nibble counter through the last word's framing compare to its flag (`nib_q` to
`last_hit_q`, +67.9 ps). Before that, the clean-clone sign-off run of commit ea71869 (the old
receive side): ss -0.262 ns, ff -0.035 ns of setup, hold +0.028 and +0.003 ns.

Of the earlier run of commit e70df0a: ss setup -0.1888, hold +0.0292, ff setup +0.0062, hold
+0.0116 ns, 0 violations, derate 5 %; 8,632 cells, 1,086 um^2.

The planted slip (`tests/faults/flow_derate_slip.patch`: the derate written as 0.995 and 1.005),
run on a patched copy of the tree of commit c75a035 (`signoff sim signoff/dataslice.toml flow
--corner tt -j 1` in that copy; the SDC is unchanged since, and the patch applies as it stands),
printed derate_pct = 0.5, and row flow_derate was missed (0.5 %, at least 5); its other figures:
ss setup 0.0546 and hold 0.0330 ns, ff setup 0.2095 and hold 0.0230 ns, 0 violations, at
cpu_s_point 1583.4. Before, on a patched copy of the tree of commit e70df0a, it printed
derate_pct = 0.5 as well (ss setup -0.1597 and hold 0.0386 ns, ff setup 0.0242 and hold 0.0108 ns,
0 violations).

## Cost

### OpenMP's wait policy (commit 59ee33b)

Where the clean flow point's CPU goes, in the flow bench's run of commit bae2374 (`signoff sim
signoff/dataslice.toml flow -j 1 --out build/sim-flow-clean`, the step table below): 2,733.8 CPU s
in ORFS's steps of its 2,766.8 (cpu_s_point), the detailed route 2,185.3 of them (79 %; its passes
697, 1,093, 273 and 36 CPU s with 1,415, 123, 36 and 0 violations after them, `python -m
meas.route_log`), global placement 225 (3_1 and 3_3), the final report 75, the global route 75,
the clock tree with its repair 43, synthesis 38, the floorplan's four steps 33; the planted
slip's rerun now stops after the floorplan (above).

OpenROAD is linked with GNU libgomp, whose idle threads spin for a while before they sleep unless
`OMP_WAIT_POLICY` says otherwise. On this shared machine (a load of 10 to 17 on 8 cores from other
work throughout) the global placement's 4 threads used 1.4 cores on the average for 2.0 minutes of
wall time (3_3_place_gp, 164.6 CPU s in 119.6 s). flow/Makefile now exports `OMP_WAIT_POLICY=PASSIVE` to every step (commit 59ee33b): a
waiting thread sleeps at once. The scheduling of the work is not changed, and neither is any
result.

The step alone, back to back (ORFS's `do-3_3_place_gp` from the 3_2_place_iop.odb of the clean
run above, in two copies of its folder under build/omp, 4 threads, `make -C $FLOW_HOME -f
$FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk DQ_ROOT=$PWD WORK_HOME=COPY NUM_CORES=4
SKIP_REPORT_METRICS=1 do-3_3_place_gp` with `OMP_WAIT_POLICY` unset or PASSIVE, on the tree of
commit c32f49c, load average 14.9 to 15.8; wall and CPU from the step's
own closing line):

| order | OMP_WAIT_POLICY | wall s | CPU s | 3_3_place_gp.odb |
|---|---|---|---|---|
| 1 | unset (libgomp's default) | 123.5 | 172.5 | the clean run's, byte for byte |
| 2 | PASSIVE | 59.4 | 69.2 | the same |
| 3 | unset | 113.9 | 168.0 | the same |
| 4 | PASSIVE | 64.9 | 74.0 | the same |

The whole bench with it, `signoff sim signoff/dataslice.toml flow -j 1 --out
build/sim-flow-passive` at commit 59ee33b: every product of every step the clean run's byte for
byte (each step's .odb, 5_2_route.odb, 6_final.odb, 6_final.def, 6_final.v, 6_corners.rpt and the
router's DRC report), so every figure the same (ss setup +0.0324, hold +0.0303, ff setup +0.2022,
hold +0.0220 ns, 0 violations, derate_pct 5, the read-back 5); cpu_s_point 2900.2 against 2766.8
and 1,546 s of wall against 1,902. The steps, `python -m bench.flow_steps
clean=build/sim-flow-clean/spec/flow/tt/flow passive=build/sim-flow-passive/spec/flow/tt/flow`:

| step | clean wall s | clean CPU s | passive wall s | passive CPU s |
|---|---|---|---|---|
| 1_1_yosys_canonicalize | 2.0 | 1.8 | 3.1 | 2.9 |
| 1_2_yosys | 30.7 | 29.0 | 50.5 | 49.5 |
| 1_synth | 7.0 | 6.7 | 12.0 | 11.9 |
| 2_1_floorplan | 9.6 | 10.1 | 15.7 | 16.8 |
| 2_2_floorplan_macro | 6.4 | 6.3 | 9.8 | 9.6 |
| 2_3_floorplan_tapcell | 6.8 | 6.6 | 10.8 | 10.6 |
| 2_4_floorplan_pdn | 10.4 | 10.0 | 10.0 | 9.9 |
| 3_1_place_gp_skip_io | 45.0 | 60.5 | 17.7 | 16.7 |
| 3_2_place_iop | 7.1 | 6.2 | 9.8 | 9.6 |
| 3_3_place_gp | 119.6 | 164.6 | 54.8 | 67.2 |
| 3_4_place_resized | 15.2 | 15.9 | 20.1 | 21.9 |
| 3_5_place_dp | 10.4 | 9.9 | 16.4 | 16.3 |
| 4_1_cts | 36.1 | 43.3 | 60.6 | 74.0 |
| 5_1_grt | 42.8 | 74.6 | 63.6 | 94.5 |
| 5_2_route | 1410.8 | 2185.3 | 1057.7 | 2352.0 |
| 5_3_fillcell | 11.8 | 11.3 | 9.3 | 9.2 |
| 6_1_fill | 9.3 | 9.0 | 10.6 | 10.4 |
| 6_report | 71.6 | 75.2 | 63.6 | 71.7 |
| 6_1_merge | 8.2 | 7.3 | 5.0 | 4.9 |
| sum of the steps | 1860.7 | 2733.8 | 1501.1 | 2859.6 |

The two runs did not see the same machine: the single-threaded steps, whose work is the same and
which no wait policy touches, took 1.5 to 1.8 times the CPU in the later run (Yosys 49.5 against
29.0 CPU s, 1_synth 11.9 against 6.7, 2_1_floorplan 16.8 against 10.1), so the two totals do not
compare. Step for step: global placement fell from 60.5 to 16.7 (3_1) and from 164.6 to 67.2 CPU s
(3_3) in spite of that, as in the back-to-back runs above; the detailed route rose from 2,185 to
2,352 CPU s (+8 %) and fell from 1,411 to 1,058 s of wall (-25 %).

The router's first pass alone, back to back on the same global route (ORFS's `do-5_2_route` from
the clean run's 5_1_grt.odb in two copies under build/omp, 4 threads, the same make command as
above with `DETAILED_ROUTE_END_ITERATION=1`, `OMP_WAIT_POLICY` unset, then PASSIVE, each ended
by a kill of its OpenROAD process once its first pass had reported; the pass's own DRT-0267 line, load average 13.1 to 13.5 and 12.3
to 12.8): unset 841 CPU s and 380 s of wall, PASSIVE 787 CPU s and 322 s (-6 % and -15 %), the
same violations at each tenth of the pass and 1,415 after it in both; pin access 35 and 41 CPU s.
The difference is of the size of the load's spread, so it is not counted as a gain here.

What stays open: the flow point's CPU at PASSIVE against the default on one machine state (two
whole benches back to back, or alternating, on a quiet machine) was not measured; the global
placement's gain is measured back to back in 3_3_place_gp (about 100 CPU s a point; 3_1 fell by
44 more between the two benches; together 4 to 5 % of the point), the router's is not known
beyond the comparison above.

### The thread count (the logic of commit cb624d9)

signoff starts the commands that simulate no corner (logic, flow) after every corner point has
started, and the planted layout fault `flow_derate_slip` reruns the flow in the faults group: twice
a sign-off run the flow runs alone at the end of its group, and its detailed route (ORFS step
5_2_route, the bulk of its time) ran there on two threads while six cores idled (15 to 20 minutes
each on the machines of the sign-off runs so far). The detailed route was measured at 2, 4 and 8
threads on one global route: the flow bench at 2 threads on commit cb624d9 (`signoff sim
signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-t2`) ran the whole flow; its flow
folder was copied to build/dr-N with the detailed route's products and everything after them
removed, and in each copy, one at a time, `make -C $FLOW_HOME -f $FLOW_HOME/Makefile
DESIGN_CONFIG=$PWD/flow/config.mk DQ_ROOT=$PWD WORK_HOME=$PWD/build/dr-N NUM_CORES=N
SKIP_REPORT_METRICS=1 do-5_2_route` ran the detailed route alone from the same 5_1_grt.odb, then
fill and the final report ran at 2 threads as flow/Makefile runs them (`do-5_3_fillcell do-5_route
do-5_route.sdc`, then `finish`), on the tree of commit cb624d9. Wall and CPU seconds (user and
system) are the step's own, from ORFS's closing line of its 5_2_route.log (`python -m
meas.route_log`); a whole bench's are its `cpu_s_point` and its `detail: flow in ..., N s wall`.
The load is `uptime`'s 1-minute load average before and after, and its mean over the 30 s
samples taken during the step; it counts the run's own threads, and four other workers shared the
8 cores throughout.

| run (command, commit) | threads | wall s | CPU s | the route and the final figures | load: before, after, mean |
|---|---|---|---|---|---|
| the detailed route in the flow bench, build/flow-t2 (above, commit cb624d9) | 2 | 1,376 | 2,619 | 0 violations (after each pass 1,457, 132, 47, 1, 1, 0), 27,927 um, 69,307 vias; ss setup +0.0426, hold +0.0237, ff setup +0.2018, hold +0.0228 ns, derate 5 % | 7.27, 5.78, 7.71 |
| the detailed route rerun, build/dr-2 (commit cb624d9) | 2 | 1,124 | 2,181 | the same, every pass's count; the same final figures to the last digit | 4.43, 5.83, 5.45 |
| the detailed route rerun, build/dr-4 (commit cb624d9) | 4 | 650 | 2,355 | the same | 5.37, 5.03, 5.37 |
| the detailed route rerun, build/dr-8 (commit cb624d9) | 8 | 478 | 2,471 | the same | 4.39, 8.18, 8.41 |
| the whole flow bench, build/flow-t2 (commit cb624d9) | 2 | 1,848 | 3,218.8 | as the first row | 3.18, 4.43, 7.20 |
| the whole flow bench, build/flow-t4 (`signoff sim signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-t4`, commit 4a3b74f) | 4 | 1,144 | 3,253.5 | the same route (its detailed route 739 s of wall, 2,674 CPU s, load 3.93, 3.85, 4.73) and the same final figures | 2.73, 1.55, 4.25 |

The same route at every count: each rerun's final DEF is build/flow-t2's byte for byte, its SPEF
the same but for the date line and its 6_corners.rpt the same line for line; so are those of the
whole bench at 4 threads, where every OpenROAD step (placement, the clock tree, the repairs, the
global route) ran at 4 threads too. On the same global route, at about the same load, 4 threads
took the router's wall time from 1,124 to 650 s (-42 %) for 8 % more CPU time, and 8 threads to
478 s (-57 %) for 13 % more, at a mean load of 8.4 on 8 cores (the router's own threads
counted). The two whole benches ran at different loads (7.2 and 4.3), so their 1,848 s and
1,144 s of wall compare loosely; their CPU seconds are within 1.1 %. Both are about twice the
26.6 CPU minutes a point of the clean-clone sign-off run of commit fb89b88 for the same work (the
same logic and settings, the same figures): this machine and its load, not the flow.

Chosen: a fixed 4 threads (flow/Makefile's `FLOW_THREADS`), a count, not a share of the machine's
cores, so that a point's work and its figures do not follow the machine. At the flow's start up
to seven simulations may still run beside it: 4 threads then ask for 11 of 8 cores, 8 threads
for 15, and the router's threads would take CPU time from the simulations that are still the
group's tail; once the flow runs alone, 4 threads use four of the six idle cores. The router's
wall time, about three quarters of the flow's (1,376 of 1,848 s in the bench at 2 threads), falls
by about 40 % at 4 threads for about 8 % more of its CPU time; the cost in CPU seconds a flow
point, the figure that the sign-off budget counts, stays where it was within the load's spread.
Not measured: a whole sign-off run at 4 threads (`signoff run` was not run here), so the minutes
that it takes off the tails of the spec and the faults groups are not known; the ratio above
(build/dr-2 against build/dr-4) puts it at about 40 % of the router's share of the flow's 15
minutes, each of the two times, as an estimate.

### Older cost records (history: the flow at 2 threads, each of the logic that it names)

Asked for: at most 20 CPU minutes a flow point (15 aimed at), every flow check as before. Not met
on the merged logic; attempts in docs/failures.md (the flow's cost at 20 CPU minutes a point).

The run of commit c75a035 (above), its own count (`detail: cpu_s_point 1608.4`, user and system
time of the bench and every process that `make` started): 1,608 CPU seconds (26.8 CPU minutes;
933 s wall at 2 threads), load average about 6 to 7 on 8 cores from other work. The detailed
router took 1,293 s of it (its passes 453, 583, 157, 42 and 1 CPU s, with 1,470 violations after
the first, 690 of them M2 eolKeepOut, 267 M2 rechecks and 55 M2 shorts, then 113, 48, 3, 0); global
route with its repair 54 s, the clock tree with flow/post_cts.tcl's repair 40 s, the placement's
five steps 74 s, the floorplan's four 24 s, synthesis 30 s, fill and the final report 63 s:
everything but the detailed router 316 s (5.3 CPU minutes; the steps' own logs 286 s of it, the
rest make, ORFS's own no-op and timing-summary runs around each step, and the bench itself).
The same settings' run just before
(build/flow-C, above) counted 1,346.6 CPU s (22.4 CPU minutes; the router 1,081 s, passes 399,
456, 140, 34 and 2 s; everything else 266 s) for the same work, pass for pass: the 19 % between
the two runs is the machine's load, not the flow.

The router's own rate here, from the stock asap7 gcd design of `$FLOW_HOME` run once on this
machine in a folder outside the project (`make -C $FLOW_HOME -f $FLOW_HOME/Makefile
DESIGN_CONFIG=$FLOW_HOME/designs/asap7/gcd/config.mk WORK_HOME=DIR NUM_CORES=2 finish`, load
average rising from about 1 to 5 during it; its whole flow 159 CPU s): its detailed-route step
took 66.7 CPU s for 376 cells without fill and tap cells, 0.177 CPU s a cell (the detailed_route
command alone 50 s; passes 15, 17, 14 and 2 s, 441 nets). This logic's detailed-route step, the
same count: 0.173 CPU s a cell in the run of commit c75a035 (1,293 s, 7,482 cells) and 0.144 in
the run before it (1,081 s). So the router works here at gcd's rate a cell; what costs is the
logic's 7,500 cells and the router's first two passes over all of them, the second as dear as the
first.

Where the 50.2 CPU minutes of a flow point in the clean-clone sign-off run of commit 32ed6cb went
(that run on 8 busy cores; the figures here at a load of 6 to 7, so the comparison is loose): the
kit's LVT cells alone (every step loads 10 Liberty files, 5.4 CPU s, against 20, 11.3 s), the
stage metrics left out before the final report, and the layout's PNG out of the bench (0.8 s)
brought the logic of commit df6edee to 20.9 CPU minutes (commit 17e085a, build/flow-A; steps
before the router 225 s, the router 951 s); the logic merged since (the reset synchroniser, the
outputs from flops: 910 registers against 854, 212 tie cells against 591) came to 24.1 (merge
commit 57bc169, build/flow-B); routing on M2 to M5 and DFFHQNx1 for DFFHQx4 to 22.4 and 26.8 in
two runs of the same settings (commit c75a035). The planted fault reruns the flow once more.

Back to back on this machine, the flow as it stood before (commit df6edee: LVT and SLVT cells,
every stage's metrics, the PNG drawn in the bench), its own bench on a copy of that commit's tree
outside the project (`signoff sim signoff/dataslice.toml flow --corner tt -j 1` in the copy),
right after the runs above at a load average falling from about 5 to 1: cpu_s_point 1810.1 (30.2
CPU minutes, 1,087 s wall), every figure as in the sign-off run of commit 32ed6cb to the last
digit (ss setup +0.076, hold +0.0362, ff setup +0.1775, hold +0.0209 ns, 0 violations, derate
5 %). Its steps before the router 379 s (against 225 s in the run of commit 17e085a on the same
logic: the floorplan's four 57 s against 24, the placement's five 150 s against 80, the clock tree
59 s against 39, global route 75 s against 52), the router 1,321 s (passes 501, 626, 125 and 17 s
with 1,284, 111, 39 and 0 violations; 337 unique instances in pin access against 210 with LVT
alone) against 951 s, fill and the final report 79 s against 50. So on the same logic the
levers of commit 17e085a took 30.2 CPU minutes to 20.9 (-31 %, that run at the higher load); the
50.2 of the sign-off run was the same work on 8 busy cores.

Earlier, the run of commit b6d805a (figures above), its own count (user and system time of every process that
`make` started, `detail: cpu_s_point 3210.8`): 3,211 CPU seconds (53.5 CPU minutes; 1,968 s wall
at 2 threads), on a machine loaded by other work (load average about 7 on 8 cores). The detailed
router took 2,390 s of it (39.8 CPU minutes; its passes 16.3, 16.2, 4.8 and 0.5 CPU minutes, with
1,519 violations after the first, 645 of them M2 eolKeepOut, 366 M2 rechecks and 85 M2 shorts,
then 111, 50, 0), the clock tree 109 s, global route with its repair 158 s, placement 230 s, the
floorplan's steps 90 s, synthesis 67 s, fill and the final report 125 s, the layout's picture
about 40 s. Everything but the detailed router took 821 s (13.7 CPU minutes). Still over the 12
CPU minutes asked for (docs/failures.md, the flow's cost at fewer cells).

The run before, of commit 5b6e03f (every register with its reset), `detail: cpu_s_point 4111.9`:
4,112 CPU seconds (68.5 CPU minutes; 2,547 s wall at 2 threads, load average about 8.8; CPU
seconds of the same deck moved by up to 2x with the load here). The detailed router took 3,184 s
of it (50.8 CPU minutes; its passes 17.7, 21.7, 5.2, 1.0, 0.1 and 5.2 CPU minutes, with 1,638
violations after the first, against 1,914 in the run of commit e70df0a, then 119, 61, 1, 1, 0),
the clock tree 130 s, global route with its repair 182 s, placement 260 s, the floorplan's steps
95 s, synthesis 71 s, the final report 102 s; everything but the detailed router 885 s (14.8 CPU
minutes). So the cut of 1,372 cells (16 %) and 1,367 nets took 11.0 CPU minutes off the router and
1.1 off the rest; the router's first two passes cost nearly what they did. About 15 steps each
load both Liberty corners (about 13 CPU s each) before they start, and the flow bench requires
every step's log (bench/flow.py), so no step can be left out from flow/. The global router's
per-layer adjustments moved wire from M2 and M3 (their share of the global routes' usage from 90 %
without them to 77 %: M4 14 % of its derated capacity used, M5 3 %) and left the detailed
router's cost where it was; the comparison without them (the same commit, `FASTROUTE_TCL` the platform's) is in
docs/failures.md (logic at its clocks). The fault reruns the flow once more.
