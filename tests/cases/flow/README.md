# Flow report cases

Inputs of tests/test_flow_reports.py.

- `corners_ok.rpt`: written here, in the layout of the flow's 6_corners.rpt (flow/final_corners.tcl),
  two made-up paths a section with known slacks (ps), the worse one first in some sections and
  second in others.
- `corners_real_cut.rpt`: cut from the 6_corners.rpt of the flow bench's run of commit e70df0a
  (`signoff sim signoff/dataslice.toml flow --corner tt -j 1`):
  every section kept, and in each corner section only the worst path and the first other path of
  the report; the derate section's title line is given as flow/final_corners.tcl words it since
  (the parser reads only its first word).
- `route_ok.log`: written here, the lines of the detailed router's log (5_2_route.log) that the
  reader uses, with counts falling to 0.
- `corners_ok.rpt` also holds the section 'unconstrained endpoints' as flow/final_corners.tcl
  writes it when OpenSTA's check_setup lists none: the count line alone.
- `unconstrained_two.rpt`: written here, that section with two endpoints listed, in the layout
  that OpenSTA's `check_setup -verbose -unconstrained_endpoints` prints (its warning line, then one
  endpoint a line, indented by two spaces), then the count line.
- `finish_ok.rpt`: written here, in the layout of ORFS's final report (6_finish.rpt, its
  report_metrics): the three design-rule count sections among others, with known counts 0, 2, 1
  (slew, fanout, capacitance).
- `finish_real_cut.rpt`: cut from the 6_finish.rpt of the flow bench's run of commit 5b6e03f
  (`signoff sim signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-final1`, its lines
  960 to 1016: the checks' slack and limit sections and the five violation counts, all 0).
- `corners_real_unconstrained_cut.rpt`: cut from the 6_corners.rpt of the same run: its units,
  its unconstrained endpoints section (check_setup listed none) and its end line.
- `readback_ok.rpt`: written here, in the layout of the floorplan's derate read-back 2_derate.rpt
  (flow/floorplan_derate.tcl): the derate lines 0.95 and 1.05, one section of paths for each side
  (late, early) and corner (slow, fast), and a dcalc section for each cell stage, with known
  delays: every measured stage's path delay is its delay calculator's delay times 1.05 or 0.95,
  each arc's other edge has another delay (so that a stage read on the wrong edge gives another
  ratio), one stage has two conditional arcs of 12 and 14 ps (left out as ambiguous) and one is
  0.5 ps long (left out as too short to read to 5 digits). tests/test_flow_readback.py derives the
  planted slip's case (0.995 and 1.005) from it by replacing lines.
- `readback_real_cut.rpt`: cut by `cut_readback.py` (beside it: `python tests/cases/flow/cut_readback.py
  2_derate.rpt readback_real_cut.rpt`, one path a section) from the 2_derate.rpt of the flow bench's
  run at commit bae2374 (`signoff sim signoff/dataslice.toml flow -j 1 --out build/sim-flow-clean`):
  the units and derate sections, the first path of each section that holds a cell stage, and the
  dcalc sections of its stages, every line as OpenSTA wrote it.
