# Hook of the flow's final report (POST_FINAL_REPORT_TCL), with the routed design's extracted
# parasitics and the SDC loaded: the worst endpoint of each path group at each corner of CORNERS,
# setup (max) and hold (min), into reports/.../6_corners.rpt, which flow/run.py reads.
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
sta::redirect_file_begin $rpt
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    sta::report_line "== corner $corner $delay"
    report_checks -corner $corner -path_delay $delay -format end -group_path_count 1 -digits 4
  }
}
sta::redirect_file_end
