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
