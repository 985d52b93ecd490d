# Report by corner

# Write each corner's slack by path group, the ratio path, the lock detector's
# sample path and power on their own, because the stock report gives only the worst over both corners
set report $::env(REPORTS_DIR)/6_corners.rpt
set out [open $report w]
puts $out "txpll_ctrl final timing by corner"
close $out

proc section { report title } {
  set out [open $report a]
  puts $out "\n== $title"
  close $out
}

foreach corner $::env(CORNERS) {
  section $report "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
  section $report "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
  section $report "ratio $corner"
  report_checks -path_delay max -scenes $corner -to [get_ports {ratio[*]}] -digits 4 \
    -format full_clock_expanded >> $report
  section $report "lock_sample $corner"
  report_checks -path_delay max -scenes $corner -from [get_clocks div_clk] -to [get_clocks ref_clk] \
    -digits 4 -format full_clock_expanded >> $report
  section $report "power $corner"
  report_power -scene $corner -digits 6 >> $report
}

# Count the logic cells and the core area
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE" } { continue }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set core [$block getCoreArea]
section $report "area"
set out [open $report a]
puts $out "cells $cells"
puts $out [format "cell_area_um2 %.2f" $cell_area]
puts $out [format "core_area_um2 %.2f" [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]
close $out

# Print the worst paths at each corner for the record
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -digits 4 -format full_clock_expanded
}
