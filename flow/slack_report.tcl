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
