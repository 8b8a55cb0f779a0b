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
