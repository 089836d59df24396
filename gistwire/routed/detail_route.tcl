# sourced by each study block's run.tcl after place_route.tcl, which leaves the block globally routed
# with its power grid in place; the variables read below are set by run.tcl
puts "gistwire: detailed route begins [::tcl::clock::milliseconds]"
# the routing layers are those that place_route.tcl set for the global route
detailed_route -droute_end_iter $end_iteration -output_drc $drc_report -verbose 1
puts "gistwire: detailed route ends [::tcl::clock::milliseconds]"
report_wire_length -net * -detailed_route -file $routed_lengths
write_def $routed_def
puts "gistwire: routed"
