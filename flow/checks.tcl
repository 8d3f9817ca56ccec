read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

check_antennas -report_file $::env(REPORTS)/antenna.rpt

drt::check_drc -output_file $::env(REPORTS)/drc.rpt
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "check_drc left no DRC markers"
}
puts "drc markers: [$category getMarkerCount]"

# cells without fill and taps
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "cells: $cells"
puts "cell area: [expr {double($area) / $micron / $micron}]"
puts "die area: [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"
