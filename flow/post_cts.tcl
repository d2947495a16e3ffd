# Repair after clock tree synthesis
set ::clock_tree_built 1

# Read the SDC again, so that port budgets count from the built tree's mean arrival
log_cmd source $::env(CLAMON_SDC)
log_cmd estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
if {[catch {detailed_placement} message]} {
  error "Detailed placement failed after the repair: $message"
}
check_placement -verbose
log_cmd estimate_parasitics -placement

# Write the slacks of this stage
set slack_path $::env(REPORTS_DIR)/cts_slack.rpt
set report [open $slack_path w]
puts $report "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.3f" $corner $check [sta::worst_slack -corner $corner $min_max]]
  }
}
close $report

# Stop the flow where setup misses by more than a quarter of the fastest period. Routing can't bring
# such a design back, and it would cost most of the flow's CPU time.
set fastest [tcl::mathfunc::min {*}[lmap clock [all_clocks] {get_property $clock period}]]
set worst_setup [sta::worst_slack -max]
set stop_path $::env(REPORTS_DIR)/cts_stop.rpt
file delete $stop_path
if {$worst_setup < -0.25 * $fastest} {
  set report [open $stop_path w]
  puts $report "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
  puts $report [format "worst_setup %.9g" $worst_setup]
  puts $report [format "fastest_period %.9g" $fastest]
  close $report
  puts "Setup slack $worst_setup after the clock tree is below a quarter of the period $fastest, so the flow stops"
}
