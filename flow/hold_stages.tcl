# The hold slack of a finished flow as each stage's timing repair saw it, and as the final report
# sees it: a diagnostic, not part of the flow or its bench. Run through ORFS's `run` target on a
# finished flow folder WORK (its results are only read; the log goes to WORK's logs folder):
#
#   make -C $FLOW_HOME -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk DQ_ROOT=$PWD \
#     WORK_HOME=WORK NUM_CORES=1 HOLD_STAGE=cts|grt|final RUN_SCRIPT=$PWD/flow/hold_stages.tcl \
#     RUN_LOG_NAME_STEM=hold_HOLD_STAGE run
#
# HOLD_STAGE picks the database and the parasitics:
#   cts    4_cts.odb with placement-estimated parasitics: the view of flow/post_cts.tcl's repair
#   grt    5_1_grt.odb with global-route parasitics: the view of the global route step's repair
#   final  6_final.odb with the extracted 6_final.spef: the view of the final report (6_corners.rpt)
# For each corner it prints the three worst hold endpoints of each path group, and the hold path
# to each endpoint of HOLD_ENDPOINTS (pins, default the worst hold endpoints of the final report of
# the flow bench's run of commit cb624d9's logic).
source $::env(SCRIPTS_DIR)/load.tcl
set dq_stage $::env(HOLD_STAGE)
switch -- $dq_stage {
  cts   { load_design 4_cts.odb 4_cts.sdc }
  grt   { load_design 5_1_grt.odb 5_1_grt.sdc }
  final { load_design 6_final.odb 6_final.sdc }
  default { error "HOLD_STAGE must be cts, grt or final, not '$dq_stage'" }
}
set_propagated_clock [all_clocks]
switch -- $dq_stage {
  cts   { estimate_parasitics -placement }
  grt   { estimate_parasitics -global_routing }
  final { read_spef $::env(RESULTS_DIR)/6_final.spef }
}
if {[info exists ::env(HOLD_ENDPOINTS)] && $::env(HOLD_ENDPOINTS) ne ""} {
  set dq_ends $::env(HOLD_ENDPOINTS)
} else {
  set dq_ends [list {rst_sync_q[0]$_DFF_PN0_/RESETN} {u_deser.idx_q[6]$_DFFE_PN0P_/D} \
                    {u_chk.errs_q[6]$_SDFFE_PP0P_/D}]
}
foreach dq_corner $::env(CORNERS) {
  puts "== stage $dq_stage corner $dq_corner: worst hold endpoints"
  report_checks -path_delay min -scenes $dq_corner -group_path_count 3 -endpoint_path_count 1 \
    -format end -digits 4
  foreach dq_pin $dq_ends {
    puts "== stage $dq_stage corner $dq_corner: hold to $dq_pin"
    report_checks -path_delay min -scenes $dq_corner -to [get_pins $dq_pin] -format full_clock_expanded \
      -digits 4
  }
}
puts "== stage $dq_stage: worst hold over the corners"
report_worst_slack -min -digits 4
puts "== end"
