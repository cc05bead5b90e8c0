# Sign-off timing of the finished controller at one corner, or its power with FB4 at its lock frequency
foreach library $::env(PUDIX_LIBS) {
  read_liberty $library
}
read_db $::env(PUDIX_ODB)
read_spef $::env(PUDIX_SPEF)

set ::clock_tree_built 1
source $::env(PUDIX_SDC)

set_timing_derate -early $::env(PUDIX_DERATE_EARLY)
set_timing_derate -late $::env(PUDIX_DERATE_LATE)

puts "pudix begin units"
report_units
puts "pudix end units"

# Power
# The SDC times FB4 at 2 GHz, so the clock is redefined at its 1.1 GHz lock frequency here. A new
# clock of the same name replaces the old one and loses its propagation.
if {[info exists ::env(PUDIX_POWER_FB4_PS)]} {
  create_clock -name fb4 -period $::env(PUDIX_POWER_FB4_PS) [get_ports fb4]
  set_propagated_clock [get_clocks fb4]
  puts "pudix begin power"
  report_power
  puts "pudix end power"
  exit
}

write_sdc -no_timestamp $::env(PUDIX_SDC_OUT)

puts "pudix begin setup"
report_checks -path_delay max -format end -group_path_count 5
puts "pudix end setup"
puts "pudix begin hold"
report_checks -path_delay min -format end -group_path_count 5
puts "pudix end hold"

# Drive checks against the Liberty's limits, and what drives each analog control
puts "pudix begin checks"
report_check_types -max_slew -max_capacitance -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_cap_violations [sta::max_capacitance_violation_count]"
puts "pudix end checks"
puts "pudix begin drivers"
foreach port $analog_outputs {
  foreach pin [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == output"] {
    set cell [get_cells -of_objects $pin]
    puts "driver [get_full_name $port] [get_full_name $cell] [get_property $cell ref_name] [get_property $pin slew_max]"
  }
}
puts "pudix end drivers"

report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout}
