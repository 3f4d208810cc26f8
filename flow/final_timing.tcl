# Final slack per corner

set report_file $::env(REPORTS_DIR)/6_corner_timing.rpt
set unit "[sta::unit_scale_abbreviation time][sta::unit_suffix time]"

set stream [open $report_file w]

# worst setup and hold at each corner
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -scene $corner -max]
  set hold [sta::worst_slack -scene $corner -min]
  puts $stream [format "corner %s setup_slack %.4f %s" $corner $setup $unit]
  puts $stream [format "corner %s hold_slack %.4f %s" $corner $hold $unit]
}

# logic cells, without taps, fillers and decaps
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] || [$master getType] != "CORE" } {
    continue
  }
  if { [regexp {^(TAPCELL|DECAP|FILLER)} [$master getName]] } {
    continue
  }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

puts $stream "cells $cells"
puts $stream [format "cell_area %.3f um2" $cell_area]
puts $stream [format "core_area %.3f um2" $core_area]
close $stream
