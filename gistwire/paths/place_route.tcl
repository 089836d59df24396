# sourced by each path-check block's run.tcl, which sets the variables read below
set_thread_count 1

# DESIGN
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $top
create_clock -name clk -period $period [get_ports $clock_port]
set_clock_transition $clock_slew [all_clocks]

# FLOORPLAN, TAPS AND POWER GRID
initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 2 -site $site
source $tracks
tapcell -distance 14 -tapcell_master $tap_cell
source $pdn
pdngen

# PLACEMENT AND FIRST REPAIR
# repair_design estimates wires by set_wire_rc before routing, so signals take met2 and the clock met3
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
source $rc_file
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
estimate_parasitics -placement
repair_design -cap_margin $margin -slew_margin $margin
detailed_placement
check_placement

# GLOBAL ROUTE AND SECOND REPAIR
# routed nets run longer than the placement estimate, so loads are repaired again on the global route
set_global_routing_layer_adjustment met1-met5 0.2
set_routing_layers -signal met1-met5 -clock met3-met5
global_route -verbose
estimate_parasitics -global_routing
repair_design -cap_margin $margin -slew_margin $margin
global_route -start_incremental
detailed_placement
global_route -end_incremental -verbose
check_placement

# PARASITICS AND NETLIST
set_debug_level EST est_rc 1
estimate_parasitics -global_routing -spef_file $raw_spef
set_debug_level EST est_rc 0
write_verilog -remove_cells [list $tap_cell] $repaired
puts "gistwire: buffers [llength [get_cells -filter "ref_name == $buffer_cell"]]"
puts "gistwire: done"
