# Sign-off timing of the finished controller at one corner, or its power in lock: vectorless with the delays
# for a gate-level run, or with that run's activity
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
# The SDC times FB4 at 2 GHz, so both clocks are redefined at their lock frequencies here. A new clock of
# the same name replaces the old one and loses its propagation.
if {[info exists ::env(PUDIX_POWER_FB4_PS)]} {
  create_clock -name ref -period $::env(PUDIX_POWER_REF_PS) [get_ports ref_clk]
  create_clock -name fb4 -period $::env(PUDIX_POWER_FB4_PS) [get_ports fb4]
  set_propagated_clock [all_clocks]

  if {![info exists ::env(PUDIX_POWER_VCD)]} {
    puts "pudix begin power"
    report_power
    puts "pudix end power"

    # Delays for the gate-level run, at the typical library without the derate
    set_timing_derate -early 1.0
    set_timing_derate -late 1.0
    write_sdf -divider / -include_typ -no_timestamp -digits 3 $::env(PUDIX_POWER_SDF)
    exit
  }

  # Activity of the gate-level run in lock
  # OpenSTA keeps the clocks' own activity on the clock tree whatever the dump holds, and warns
  # (STA-1452) when a clock's period in the dump differs from its period here.
  read_vcd -scope $::env(PUDIX_POWER_SCOPE) $::env(PUDIX_POWER_VCD)
  report_activity_annotation

  # Where each net's activity comes from, read at its driver. Nets without pins are the supplies.
  set signal 0
  set dumped 0
  set clocked 0
  set unconnected 0
  puts "pudix begin activity"
  foreach net [get_nets *] {
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {![llength $drivers]} {
      set drivers [get_ports -quiet -filter "direction == input" [get_full_name $net]]
    }
    if {[llength $drivers]} {
      set origin [lindex [get_property [lindex $drivers 0] activity] 2]
    } elseif {[llength [get_pins -quiet -of_objects $net]]} {
      set origin undriven
    } else {
      incr unconnected
      continue
    }
    incr signal
    if {$origin == "vcd"} {
      incr dumped
    } elseif {$origin == "clock"} {
      incr clocked
    } else {
      puts "not_dumped [get_full_name $net] $origin"
    }
  }
  puts "signal_nets $signal"
  puts "dumped_nets $dumped"
  puts "clock_nets $clocked"
  puts "unconnected_nets $unconnected"
  puts "pudix end activity"

  puts "pudix begin power_locked"
  report_power
  puts "pudix end power_locked"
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
