# One corner of the routed logic: slack, paths and cell count
foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_SPEF} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "report_corner: $name is not set or not readable"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Fill and tap cells are not logic
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu) }]
}

puts [format "logic cells %d" $cells]
puts [format "logic cell area %.3f um2" $area]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
