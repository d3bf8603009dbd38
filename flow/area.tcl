# Area and cell count of the routed controller

read_db $env(KURAS_ROOT)/build/flow/results/ihp-sg13g2/kuras_ctrl/base/6_final.odb
set block [ord::get_db_block]

proc area_um2 {rect} {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  expr {double([$rect dx]) * [$rect dy] / $dbu / $dbu}
}

# Fill and tap cells are physical only and not counted.
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE"} { incr cells }
}

puts "die_area_um2 [format %.1f [area_um2 [$block getDieArea]]]"
puts "core_area_um2 [format %.1f [area_um2 [$block getCoreArea]]]"
puts "cell_count $cells"
puts "end of report"
