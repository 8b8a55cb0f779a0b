# Hook at the end of the floorplan's OpenROAD run (POST_FLOORPLAN_TCL): the first stage of the flow
# that places nothing yet and times the design with its SDC in OpenSTA (placement, repair and the
# final timing come after it). It writes 2_derate.rpt, which bench/flow.py reads before it lets
# the flow go on to placement:
#
#   == units                          OpenSTA's report_units
#   == derate (...)                   the set_timing_derate lines of this run's own write_sdc: the
#                                     derates that OpenSTA holds, on cell and net delays
#   == applied late|early CORNER      report_checks -path_delay max|min -scenes CORNER (the worst
#                                     path of each path group, its input pins listed)
#   == dcalc late|early CORNER A B    report_dcalc from pin A to pin B of each cell stage of those
#                                     paths: the delay calculator's delay before any derate
#   == end
#
# A stage's delay in the path over its delay calculator's delay is the derate that OpenSTA applies
# to that cell delay (meas/flow_reports.py: parse_readback). At the floorplan no wire is placed,
# so net delays are zero there and only the write_sdc lines give the net derate.
#
# ORFS sources this file inside a procedure (source_env_var_if_exists), so its variables are that
# procedure's locals: the section writer takes the report's path as an argument.
set dq_rpt $::env(REPORTS_DIR)/2_derate.rpt
set dq_sdc $::env(REPORTS_DIR)/2_derate.sdc
proc dq_section {rpt title} {
  set fh [open $rpt a]
  puts $fh "== $title"
  close $fh
}
close [open $dq_rpt w]
dq_section $dq_rpt "units"
sta::redirect_file_append_begin $dq_rpt
report_units
sta::redirect_file_end
write_sdc -no_timestamp $dq_sdc
dq_section $dq_rpt "derate (write_sdc of the floorplan's timing)"
set fh [open $dq_rpt a]
set sdc_in [open $dq_sdc r]
foreach line [split [read $sdc_in] "\n"] {
  if {[string match "set_timing_derate*" $line]} { puts $fh $line }
}
close $sdc_in
close $fh
foreach {dq_side dq_minmax} {late max early min} {
  foreach dq_corner $::env(CORNERS) {
    dq_section $dq_rpt "applied $dq_side $dq_corner"
    sta::redirect_file_append_begin $dq_rpt
    report_checks -path_delay $dq_minmax -scenes $dq_corner -format full -fields {input_pin} -digits 5
    sta::redirect_file_end
    foreach dq_pe [find_timing_paths -path_delay $dq_minmax -scenes $dq_corner] {
      set dq_prev ""
      foreach dq_pin [lreverse [[$dq_pe path] pins]] {
        set dq_name [get_full_name $dq_pin]
        if {$dq_prev ne ""} {
          set dq_a [get_full_name $dq_prev]
          set dq_ia [string range $dq_a 0 [expr {[string last "/" $dq_a] - 1}]]
          set dq_ib [string range $dq_name 0 [expr {[string last "/" $dq_name] - 1}]]
          if {[string last "/" $dq_a] > 0 && $dq_ia eq $dq_ib} {
            dq_section $dq_rpt "dcalc $dq_side $dq_corner $dq_a $dq_name"
            sta::redirect_file_append_begin $dq_rpt
            report_dcalc -from $dq_prev -to $dq_pin -scene $dq_corner -$dq_minmax -digits 5
            sta::redirect_file_end
          }
        }
        set dq_prev $dq_pin
      }
    }
  }
}
dq_section $dq_rpt "end"
