# one corner in its own session, from the routed database and its extracted parasitics
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

puts "== units"
report_units

puts "== setup"
report_worst_slack -max -digits 4

puts "== hold"
report_worst_slack -min -digits 4

if { $::env(FLOW_POWER) } {
  # in lock the feedback runs at the reference frequency
  create_clock -name fb -period [get_property [get_clocks clk] period] [get_ports fb]
  set_propagated_clock [get_clocks fb]

  puts "== power"
  report_power -digits 6

  puts "== design"
  set cells 0
  foreach instance [[ord::get_db_block] getInsts] {
    if { [[$instance getMaster] getType] == "CORE" } {
      incr cells
    }
  }
  puts "cells $cells"
  report_design_area
}

puts "== end"
