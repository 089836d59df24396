* sky130_fd_sc_hd__dfrtp_1: D falls one hold after the CLK crossing, beside a twin whose D falls 1 ns later
.param hold=11.7p clk_slew=400p d_slew=25p start=50p stop=2.5n
.param clk_ramp={clk_slew/0.6} d_ramp={d_slew/0.6}
.param edge={start+clk_ramp/2} long={1n+(clk_ramp+d_ramp)/2}
.param @MODEL_PARAMS@
@MODEL_INCLUDES@
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* SUPPLIES AND HELD INPUTS
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vreset_b reset_b 0 1.8

* RAMPS
* Each input is clipped to the rails, so the 50% crossing of a ramp lies half its length from its start.
bclk clk 0 v=1.8*max(0, min(1, (time-{start})/{clk_ramp}))
bd d 0 v=1.8*max(0, min(1, ({edge+hold+d_ramp/2}-time)/{d_ramp}))
bd_long d_long 0 v=1.8*max(0, min(1, ({edge+long+d_ramp/2}-time)/{d_ramp}))

* FLOPS AND LOADS
x1 clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
c1 q 0 0.5f
x2 clk d_long reset_b vgnd vgnd vpwr vpwr q_long sky130_fd_sc_hd__dfrtp_1
c2 q_long 0 0.5f

* BOTH SLAVES HOLD Q=0
.nodeset v(x1.a_1108_47#)=0 v(x1.a_1283_21#)=1.8 v(x2.a_1108_47#)=0 v(x2.a_1283_21#)=1.8

.tran 0.1p {stop} 0 0.2p
.meas tran before find v(q) at={start}
.meas tran before_long find v(q_long) at={start}
.meas tran edge when v(clk)=0.9 rise=1
.meas tran delay trig v(clk) val=0.9 rise=1 targ v(q_long) val=0.9 rise=1
.meas tran crossing when v(q)=0.9 rise=1
.meas tran final find v(q) at={stop-1p}
.end
