# sourced by each block's run.tcl, which sets the variables read below
set_thread_count 1

# DESIGN
read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $top
create_clock -name clk -period 10 [get_ports $clock_port]

# FLOORPLAN, TAPS AND POWER GRID
initialize_floorplan -utilization 50 -aspect_ratio 1 -core_space 2 -site $site
source $tracks
tapcell -distance 14 -tapcell_master $tap_cell
source $pdn
pdngen

# PLACEMENT
# pins are placed after global placement, so port nets are as short as the cells allow
global_placement -skip_io
place_pins -hor_layers met3 -ver_layers met2
detailed_placement
check_placement

# GLOBAL ROUTE AND PARASITICS
source $rc_file
set_global_routing_layer_adjustment met1-met5 0.2
set_routing_layers -signal met1-met5 -clock met3-met5
global_route -verbose

# the estimator's debug lines give each pin stub's length and layer, which the whole SPEF needs
set_debug_level EST est_rc 1
estimate_parasitics -global_routing -spef_file $raw_spef
set_debug_level EST est_rc 0
report_wire_length -net * -global_route -file $lengths
puts "gistwire: done"
