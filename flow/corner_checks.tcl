# Worst setup and hold path at each corner, on the routed design's parasitics

set report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]
sta::redirect_file_begin $report
report_units
foreach corner $::env(CORNERS) {
  puts "corner $corner"
  report_checks -scenes $corner -path_delay max -digits 4
  report_checks -scenes $corner -path_delay min -digits 4
}
sta::redirect_file_end
