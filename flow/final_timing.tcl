# DERATED TIMING
# Figures of the flow bench, read by flow/figures.py
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set derated [open $::env(REPORTS_DIR)/6_derated.rpt w]
foreach corner $::env(CORNERS) {
  puts $derated "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $derated "$corner hold [sta::worst_slack -min -corner $corner]"
}
puts $derated "antenna [check_antennas]"
close $derated

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_derated_setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_derated_hold_$corner.rpt
}
