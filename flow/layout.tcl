read_db $::env(FLOW_RESULTS)/6_final.odb

set antenna_nets [check_antennas -report_file $::env(FLOW_WORK)/antennas.rpt]
puts "antenna_violations $antenna_nets"

# logic cells, without taps and fill
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die [$block getDieArea]
puts "cells $cells"
puts "cell_area_um2 [format %.1f $area]"
puts "die_width_um [expr {double([$die dx]) / $units}]"
puts "die_height_um [expr {double([$die dy]) / $units}]"
