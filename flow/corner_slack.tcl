# Worst slack in each kit view, read by stillpulse.flow. This OpenSTA's report_worst_slack takes
# no corner, so each scene's slack is read directly. Lines name the view rather than the corner,
# so that a view left out of CORNERS is caught as missing.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set liberty [lindex $::env([string toupper $corner]_LIB_FILES) 0]
  if {![regexp {^sky130_fd_sc_hd__(\w+)\.lib$} [file tail $liberty] -> view]} {
    error "corner $corner: $liberty is not a sky130_fd_sc_hd view"
  }
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    puts $report [format "%s %s %.4f" $view $check $slack]
  }
}
close $report
