set results $::env(FLOW_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# endpoints without a constraint would drop out of the worst slack unseen
set endpoints [concat [all_outputs] [all_registers -data_pins]]
set unconstrained 0
foreach pin $endpoints {
  foreach property {slack_max slack_min} {
    set slack [get_property $pin $property]
    if { ![string is double -strict $slack] || abs($slack) > 1e20 } {
      puts "unconstrained: [get_full_name $pin] $property $slack"
      incr unconstrained
    }
  }
}

# standard cells without fill
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation

set figures [open $::env(STA_FIGURES) w]
puts $figures "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $figures "endpoints = [llength $endpoints]"
puts $figures "unconstrained_endpoints = $unconstrained"
puts $figures "cell_count = $cells"
puts $figures "area_um2 = [format %.1f $area]"
puts $figures "die_area_um2 = [format %.1f $die_area]"
close $figures
