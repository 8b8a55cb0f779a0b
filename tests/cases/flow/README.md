# Flow report cases

Inputs of tests/test_flow_reports.py.

- `corners_ok.rpt`: written here, in the layout of the flow's 6_corners.rpt (flow/final_corners.tcl),
  two made-up paths a section with known slacks (ps), the worse one first in some sections and
  second in others.
- `corners_real_cut.rpt`: cut from a real 6_corners.rpt of the flow (flow/Makefile on the tree of
  commit aac53d0 with the counting of prbs7_chk rewritten, the kit's LVT cells and Yosys's own adders;
  build folder build/flow_try): every section kept, and in each corner section only the worst path
  and the first other path of the report.
- `route_ok.log`: written here, the lines of the detailed router's log (5_2_route.log) that the
  reader uses, with counts falling to 0.
