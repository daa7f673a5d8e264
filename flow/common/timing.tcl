# Worst slack of the routed logic at the slow and fast corners, with the flow's one RC model at both
# and the SDC's 5 % derate
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# SLACK PER CORNER
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [worst_slack -max -corner $corner]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [worst_slack -min -corner $corner]]
}

# SIZE
set cells 0
set area 0.0
set registers 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  if {[$master isSequential]} { incr registers }
}
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / $unit / $unit}]]
puts "registers = $registers"
