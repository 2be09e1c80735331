# corners.tcl: ORFS's POST_FINAL_REPORT_TCL for ctrl (flow/config.mk). It runs in the final
# report's session, on the routed design with the parasitics that OpenRCX extracted read
# back, and writes each corner's figures into the reports folder as 6_corners.rpt, beside the
# flow's own 6_finish.rpt (which gives the worst of all corners only):
#   corner NAME setup_ws_ps S hold_ws_ps H
# then, for each corner, the slew, capacitance and fanout violators as the timer lists them.
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set f [open $rpt w]
foreach corner $::env(CORNERS) {
  puts $f [format "corner %s setup_ws_ps %.3f hold_ws_ps %.3f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
close $f
foreach corner $::env(CORNERS) {
  set f [open $rpt a]
  puts $f "== electrical corner $corner"
  close $f
  report_check_types -max_slew -max_capacitance -max_fanout -violators -corner $corner \
    -max_count 100000 >> $rpt
  set f [open $rpt a]
  puts $f "== end corner $corner"
  close $f
}
