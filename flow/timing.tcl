# Lamtic control logic: sign-off timing at one corner
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# derate cells and nets by 5 % each way
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind 0.95
  set_timing_derate -late $kind 1.05
}

# list the clocks of every register clock pin
report_units
puts "section clock_pins"
puts "registers [llength [all_registers -cells]]"
foreach pin [all_registers -clock_pins] {
  set clocks {}
  foreach clock [get_property $pin clocks] {
    lappend clocks "[get_name $clock]:[get_property $clock period]"
  }
  puts "clock_pin [get_full_name $pin] [join $clocks { }]"
}

# look for unclocked and unconstrained pins
puts "section check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "section slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
puts "section cells"
report_cell_usage

# Power with every input toggling once in ten cycles and the clock at its own rate.
puts "section power"
set_power_activity -input -activity 0.1
report_power
puts "section end"
