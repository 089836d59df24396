* sky130_fd_sc_hd dfrtp_1 to inv_2 to dfrtp_1, written by hand for the replay test
.param @MODEL_PARAMS@
@MODEL_INCLUDES@
.include "@NETLIST@"
.temp 25

* The ramp is the 0.1 ns ideal clock slew taken between 20% and 80%, stretched to 0-100%.
.param ramp=166.667p edge=1n stop=1.6n

* SUPPLIES
vpwr vpwr 0 1.8
vgnd vgnd 0 0

* RESET, DATA AND CLOCK
* Reset holds both flops at Q=0 from the operating point on and is released 650 ps before the edge.
vreset_b reset_b 0 pwl(0 0 300p 0 350p 1.8)
vd d 0 1.8
vclk clk 0 pwl(0 0 {edge} 0 {edge+ramp} 1.8)

* CHAIN
xlaunch clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
xstage q vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2
xcapture clk y reset_b vgnd vgnd vpwr vpwr q_capture sky130_fd_sc_hd__dfrtp_1

.tran 1p {stop} 0 1p
.meas tran q_before find v(q) at={edge}
.meas tran y_before find v(y) at={edge}
.meas tran delay trig v(clk) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.end
