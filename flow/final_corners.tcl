# Hook at the end of the flow's final report (POST_FINAL_REPORT_TCL): the OpenROAD run has the
# routed layout with its extracted SPEF read and the SDC in force. It writes 6_corners.rpt: the run's
# units, each corner's worst setup and hold paths (one path a path group), the worst slack over
# all corners, the unconstrained endpoints (check_setup) with their count, and the run's SDC as
# OpenSTA holds it (write_sdc), whose set_timing_derate lines are the derates that this timing
# applied.
set dq_rpt $::env(REPORTS_DIR)/6_corners.rpt
set dq_sdc $::env(REPORTS_DIR)/6_corners.sdc
set fh [open $dq_rpt w]
puts $fh "== units"
close $fh
sta::redirect_file_append_begin $dq_rpt
report_units
sta::redirect_file_end
foreach dq_corner $::env(CORNERS) {
  foreach {dq_check dq_side} {setup max hold min} {
    set fh [open $dq_rpt a]
    puts $fh "== corner $dq_corner $dq_check"
    close $fh
    report_checks -path_delay $dq_side -scenes $dq_corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $dq_rpt
  }
}
foreach {dq_check dq_side} {setup max hold min} {
  set fh [open $dq_rpt a]
  puts $fh "== all corners $dq_check"
  close $fh
  report_worst_slack -$dq_side -digits 4 >> $dq_rpt
}
# The unconstrained endpoints, as OpenSTA's check_setup lists them (it prints nothing when there
# are none), then a count line: the number that its warning gives, or 0 when it printed nothing.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set dq_unc [sta::redirect_string_end]
set dq_unc_n 0
if {[regexp {There (?:is|are) ([0-9]+) unconstrained endpoint} $dq_unc -> dq_n]} {
  set dq_unc_n $dq_n
} elseif {[string trim $dq_unc] ne ""} {
  set dq_unc_n "unreadable"
}
set fh [open $dq_rpt a]
puts $fh "== unconstrained endpoints"
puts -nonewline $fh $dq_unc
if {$dq_unc ne "" && ![string match "*\n" $dq_unc]} { puts $fh "" }
puts $fh "unconstrained endpoints $dq_unc_n"
close $fh
write_sdc -no_timestamp $dq_sdc
set fh [open $dq_rpt a]
puts $fh "== derate (write_sdc of the final timing)"
set sdc_in [open $dq_sdc r]
foreach line [split [read $sdc_in] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts $fh $line }
}
close $sdc_in
puts $fh "== end"
close $fh
