# sourced by each block's sta.tcl, which sets the variables read below
read_liberty $liberty
read_verilog $netlist
link_design $top
if {$spef ne ""} {
  read_spef $spef
} elseif {$wire_load ne ""} {
  set_wire_load_model -name $wire_load -library [get_name [lindex [get_libs *] 0]]
  set_wire_load_mode top
}
create_clock -name clk -period $period [get_ports $clock_port]
set_clock_transition $clock_slew [all_clocks]

# LOAD AND SLEW LIMITS
puts "gistwire: limits"
report_check_types -max_capacitance -max_slew -violators -digits 4
puts "gistwire: end limits"

# WORST SETUP PATHS
# Each path's ends are taken before any report, because a report searches again and frees the
# path objects. find_timing_paths lists a path's pins from the endpoint back to the clock port.
set ends {}
foreach end [find_timing_paths -path_delay max -group_path_count $path_count -endpoint_path_count 1 \
               -from [all_registers -clock_pins] -to [all_registers -data_pins]] {
  set pins [lmap pin [[$end path] pins] {get_full_name $pin}]
  lappend ends [list [lindex [lsearch -all -inline $pins */*] end] [get_full_name [$end pin]]]
}
set index 0
foreach pair $ends {
  lassign $pair from to
  incr index
  puts "gistwire: path $index $from $to"
  report_checks -path_delay max -from $from -to $to -fields {slew cap input_pins} -digits 6 -format full
  puts "gistwire: end path $index"
  if {$decks ne ""} {
    write_path_spice -path_args [list -from $from -to $to] -spice_file [file join $decks path$index] \
      -lib_subckt_file $subckts -model_file $models -power VPWR -ground VGND -simulator ngspice
  }
}

# DELAY CALCULATION
foreach arc $arcs {
  lassign $arc instance from to
  puts "gistwire: dcalc $instance $from $to"
  report_dcalc -from $instance/$from -to $instance/$to -max -digits 6
  puts "gistwire: end dcalc"
}
puts "gistwire: done"
