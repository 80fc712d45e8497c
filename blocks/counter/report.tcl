# figures of a finished build for python -m exsyl.block compare, which reads the lines it prints
define_corners typ slow
foreach path $::env(TYP_LIBS) { read_liberty -corner typ $path }
foreach path $::env(SLOW_LIBS) { read_liberty -corner slow $path }
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef -corner typ $::env(RESULTS)/6_final.spef
read_spef -corner slow $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# areas
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $unit / $unit}]"
set cell_area 0.0
set clock_area 0.0
set clock_cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } { continue }
  set area [expr {double([$master getWidth]) * [$master getHeight] / $unit / $unit}]
  set cell_area [expr {$cell_area + $area}]
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { [$iterm isOutputSignal] && $net != "NULL" && [$net getSigType] == "CLOCK" } {
      set clock_area [expr {$clock_area + $area}]
      incr clock_cells
      break
    }
  }
}
puts "figure cell_area_um2 $cell_area"
puts "figure clock_cell_area_um2 $clock_area"
puts "figure clock_cells $clock_cells"

# clock and power at each corner
set_power_activity -input -activity $::env(ACTIVITY)
set_power_activity -input_ports rst_n -activity 0 -duty 1
foreach scene {typ slow} {
  puts "scene $scene"
  report_clock_latency -scenes $scene -digits 4
  report_power -scene $scene -digits 4
}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "done"
