# Routing markers, antennas and size of the final selftest database

set results $::env(FLOW_RESULTS)
set report $::env(ROUTE_REPORT)

read_db $results/6_final.odb
set block [ord::get_db_block]

# The router keeps one marker category for each saved iteration; "DRC" is the final one.
set markers -1
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} {
    set markers [$category getMarkerCount]
  }
}

set antenna_nets [check_antennas]

# logic cells only: fill and tap cells are left out
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}
set die [$block getDieArea]

set out [open $report w]
puts $out "drc_markers $markers"
puts $out "antenna_nets $antenna_nets"
puts $out "cells $cells"
puts $out [format "cell_area_um2 %.1f" $area]
puts $out [format "die_width_um %.2f" [expr {double([$die dx]) / $dbu}]]
puts $out [format "die_height_um %.2f" [expr {double([$die dy]) / $dbu}]]
close $out
