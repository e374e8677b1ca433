set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

proc section { report title } {
  set out [open $report a]
  puts $out "\n=========================================================================="
  puts $out "finish $title"
  puts $out "--------------------------------------------------------------------------"
  close $out
}

foreach corner $::env(CORNERS) {
  section $report "$corner report_checks -path_delay max"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $report
  section $report "$corner report_checks -path_delay min"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $report
  section $report "$corner report_power"
  report_power -scene $corner -digits 6 >> $report
}

# CELL COUNT
# Fill cells are left out, so the count and the area are those of the logic and its buffers.
set block [ord::get_db_block]
set skip [find_physical_only_masters]
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[lsearch -exact $skip [$master getName]] >= 0} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
section $report "cell count"
set out [open $report a]
puts $out "cells $cells"
puts $out [format "area_um2 %.2f" $area]
close $out
