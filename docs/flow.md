# The logic through the stock OpenROAD flow (asap7)

`make -f flow/Makefile [WORK=DIR]` takes the slice's logic (`ip/rtl/*.sv`, top `dq_logic_top` at
Width 16) through the ORFS flow of `$FLOW_HOME` on its asap7 platform and draws the routed layout.
The sign-off bench `flow` (`python -m bench.flow`) runs it afresh in its own run folder and prints
the figures of the `flow_*` rows.

## What the script does

| file | what |
|---|---|
| `flow/Makefile` | calls the ORFS Makefile (`make -C $FLOW_HOME ... finish`) with `DESIGN_CONFIG=flow/config.mk`, `WORK_HOME=WORK` (default `build/flow`, outside git) and `NUM_CORES=2`, then `flow/layout_png.py` |
| `flow/config.mk` | the ORFS design configuration (below) |
| `flow/dq_logic.sdc` | the constraints (below) |
| `flow/post_cts.tcl` | ORFS's `POST_CTS_TCL`: `set ::clock_tree_built 1`, the SDC sourced again (its path comes in as `DQ_SDC`, since `SDC_FILE` is unset by then), `repair_timing_helper`, `detailed_placement` |
| `flow/final_corners.tcl` | ORFS's `POST_FINAL_REPORT_TCL`, in the final report's OpenROAD run (routed layout, its extracted SPEF read): writes `reports/.../6_corners.rpt` with the run's units, each corner's worst setup and hold path of each path group (`report_checks -scenes CORNER`), the worst slack over all corners, the unconstrained endpoints as OpenSTA's `check_setup -verbose -unconstrained_endpoints` lists them with a count line of their own, and the `set_timing_derate` lines of that run's own `write_sdc` |
| `flow/fastroute.tcl` | ORFS's `FASTROUTE_TCL`, sourced at the floorplan: the global router's layers and per-layer capacity adjustments (M2 0.55, M3 0.45, M4 to M7 0.25, where the platform's script derates every layer by 0.25) |
| `flow/layout_png.py` | the final GDS drawn by KLayout (`$PYTHON_EXE`), metals M2 to M7, 700 x 700 pixels |
| `bench/flow.py`, `meas/flow_reports.py` | the bench and its report readers (tests: `tests/test_flow_reports.py`) |

Steps, all stock ORFS: Yosys synthesis (slang front end built into Yosys, `VERILOG_TOP_PARAMS =
Width 16`, mapping on the slow Liberty: `CORNER = WC`), floorplan (with its own setup repair),
tap cells, power grid, global placement, resizing, detailed placement, clock tree (its own repair
skipped: `SKIP_CTS_REPAIR_TIMING = 1`, and `flow/post_cts.tcl` in its place), global route with
its repair, detailed route, fill, and the final report. From the floorplan on, every OpenROAD run
loads the slow and the fast Liberty as two corners (`CORNERS = slow fast`, `SLOW_LIB_FILES =
$(WC_NLDM_LIB_FILES)`, `FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)`), so repair sees both.

Choices in `flow/config.mk`, each for a reason:
- The kit's LVT cells, the threshold flavour of the slice's devices, and its SLVT cells where
  timing needs them (`ASAP7_USE_VT = LVT SLVT`: synthesis and repair choose among both); RVT
  cells made the receive side's worst paths about 1.4 times as long as LVT cells in a comparison
  of synthesis alone, and LVT alone left the fast corner 80 ps short after routing
  (docs/failures.md, logic flow).
- `ADDER_MAP_FILE` empty: Yosys maps adders and comparators itself and ABC restructures them; the
  platform's map makes ripple chains of half adders (the deserialiser's 12-bit add and compare
  was a chain of about 20 cells). `ABC_CLOCK_PERIOD_IN_PS = 500`, the fastest clock.
- 40 % of the core in cells, placement density 0.55, a site of padding either side of each cell.
- `FASTROUTE_TCL = flow/fastroute.tcl`: with the platform's uniform 25 % the global router put 92 %
  of the wire on M2 and M3 and the detailed router met its violations there (1,053 at 80 % of its
  first pass in a trial run on the working tree before commit fd9d6ba); M2 and M3 derated further move wire to M4 and M5
  (figures below).
- `HOLD_SLACK_MARGIN = 25` (ps; 10 before, when the fast corner's hold slack after routing was
  +3 ps), `TNS_END_PERCENT = 10` and `SKIP_LAST_GASP = 1`: setup repair on
  the worst tenth of the violating endpoints, without its last-gasp pass; the rows judge the worst
  slack, and the rest of the repair cost CPU time and gained nothing on it (attempts in
  docs/failures.md, logic flow).

Kit traps met: the fast Liberty's XOR, XNOR and half-adder cells carry a non-unate arc with no
condition that the slow Liberty lacks, and OpenSTA warns that it finds no match for it
(STA-1111); the conditional arcs, which both corners have, remain. Every asynchronous-reset register is the kit's
DFFASRHQNx1, whose unused set input takes a tie cell of its own (589 tie cells in the run of
commit b6d805a, 911 in that of commit 5b6e03f); datapath registers without reset map to DFFHQx4
(Yosys's choice; docs/logic.md, resets and the logic's size).

## The constraints (`flow/dq_logic.sdc`, ps and fF)

- Clocks, as they run: `clk_i` 2000 ps (the controller's 500 MHz), `clk_tx_i` and `clk_rx_i`
  500 ps (2 GHz); uncertainty 20 ps for setup and 10 ps for hold on each.
- Derate: `set_timing_derate -early 0.95` and `-late 1.05`, on cell and net delays; it is carried
  in every stage's SDC, so repair works with it and the final timing applies it (the bench reads it
  back from the final timing's own `write_sdc`).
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
    synchroniser, released through two flops of `clk_tx_i`; `tx_prbs` (CTRL) is static through a
    burst.
  A bound, not a clock group, so that a crossing path that grows shows up as a failing path.

## Figures

The flow bench's run of commit b6d805a (the logic's datapath registers without reset and its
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
974.0 um^2; global placement saw 25,451 pins and 7,180 nets, the detailed router 7,498 nets. `docs/plots/flow_layout.png` is still the layout of
the run of commit e70df0a (not redrawn).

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
run on a patched copy of the tree of commit e70df0a (`signoff sim signoff/dataslice.toml flow
--corner tt -j 1` in that copy) printed derate_pct = 0.5, and row flow_derate was missed (0.5 %, at
least 5); its other figures: ss setup -0.1597 and hold 0.0386 ns, ff setup 0.0242 and hold
0.0108 ns, 0 violations. The patch still applies to the SDC of commit b6d805a (`git apply
--check`); the fault was not rerun on it.

## Cost

The run of commit b6d805a (above), its own count (user and system time of every process that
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
