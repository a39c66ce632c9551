# Worst setup and hold slack at each corner
# report_worst_slack takes no corner in this OpenROAD, so we write the
# slack_only table of report_checks for each scene, one row a path group.
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_puts "\n=========================================================================="
    report_puts "finish report_checks -path_delay $side -scenes $corner"
    report_puts "--------------------------------------------------------------------------"
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $filename
  }
}
