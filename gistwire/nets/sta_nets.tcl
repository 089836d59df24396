# sourced by each block's nets.tcl, which sets liberty, netlist, top, spef and report
read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef
set_cmd_units -capacitance fF

# BLOCK AREA AND REGISTER PINS
set area 0.0
foreach cell [get_cells *] {
  set area [expr {$area + [get_property [get_lib_cells -of_objects $cell] area]}]
}
puts "gistwire: area $area"
puts "gistwire: cells [llength [get_cells *]]"
foreach pin [all_registers -clock_pins] { puts "gistwire: clock_pin [get_full_name $pin]" }
foreach pin [all_registers -async_pins] { puts "gistwire: async_pin [get_full_name $pin]" }

# EVERY NET
sta::redirect_file_begin $report
foreach net [get_nets *] {
  report_net -digits 6 [get_full_name $net]
}
sta::redirect_file_end
puts "gistwire: done"
