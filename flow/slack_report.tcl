# Worst slack at each corner
set path $::env(REPORTS_DIR)/corner_slack.rpt
set report [open $path w]
puts $report "time_unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.3f" $corner $check [sta::worst_slack -corner $corner $min_max]]
  }
}
close $report
puts "Worst slack by corner in $path"

# Cell area and utilisation of the finished design
report_design_area

# Mean ref_clk arrival at the registers at each corner, which the port budgets count from
source /opt/signoff/sdc.tcl
set path $::env(REPORTS_DIR)/clock_arrival.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s ref_clk %.1f %s" $corner [mean_clock_arrival ref_clk $corner] [sta::unit_scale_abbreviation time][sta::unit_suffix time]]
}
close $report
puts "Mean clock arrival by corner in $path"
