# =============================================================================
# final_slack.tcl  Slack and timing paths of the routed el_cal
# =============================================================================

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report [open $::env(REPORTS_DIR)/el_cal_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $min_max]
    puts $report "$corner.${check}_slack_ns = [sta::format_time $slack 4]"
  }
}
close $report

# -----------------------------------------------------------------------------
# Paths
# -----------------------------------------------------------------------------

# Worst path of each check, the paths from en and recal, and the
# synchronised reset release, at each corner
set paths $::env(REPORTS_DIR)/el_cal_paths.rpt
close [open $paths w]
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    report_checks -scenes $corner -path_delay $min_max -format full_clock_expanded -digits 4 >> $paths
    foreach port {en recal} {
      report_checks -scenes $corner -from [get_ports $port] -path_delay $min_max \
        -format full_clock_expanded -digits 4 >> $paths
    }
  }
  report_check_types -scenes $corner -recovery -removal -verbose -digits 4 >> $paths
}
