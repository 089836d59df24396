* sky130_fd_sc_hd__dfrtp_1: D falls once near the CLK crossing, beside a twin whose D falls 1 ns further away
.param offset=11.7p clk_slew=400p d_slew=25p away=1 stored=0 start=50p
.param clk_ramp={clk_slew/0.6} d_ramp={d_slew/0.6} clocking_ramp={100p/0.6}
.param long={away*(1n+(clk_ramp+d_ramp)/2)}
* tcapture clocks the stored value in, 1.5 ns before the first timed ramp of either flop
.param tcapture={start+clocking_ramp/2}
.param tclk={tcapture+1.5n-min(-clk_ramp/2, min(offset, long)-d_ramp/2)}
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
* Each ramp is clipped to the rails, so its 50% crossing lies half its length from its start.
* A braced difference is bracketed, because ngspice reads (time-{a-b}) as (time-a-b).
* offset is the D crossing less the CLK crossing: a hold above zero, a setup below.
* A clock pulse captures the stored value with D at that level, and D then moves to 1 before the timed edges.
bclk clk 0 v=1.8*(max(0, min(1, (time-({tcapture-clocking_ramp/2}))/{clocking_ramp}))
+ - max(0, min(1, (time-({tcapture+0.3n-clocking_ramp/2}))/{clocking_ramp}))
+ + max(0, min(1, (time-({tclk-clk_ramp/2}))/{clk_ramp})))
bd d 0 v=1.8*({stored} + ({1-stored})*max(0, min(1, (time-({tcapture+0.5n-clocking_ramp/2}))/{clocking_ramp}))
+ - max(0, min(1, (time-({tclk+offset-d_ramp/2}))/{d_ramp})))
bd_long d_long 0 v=1.8*({stored} + ({1-stored})*max(0, min(1, (time-({tcapture+0.5n-clocking_ramp/2}))/{clocking_ramp}))
+ - max(0, min(1, (time-({tclk+long-d_ramp/2}))/{d_ramp})))

* FLOPS AND LOADS
x1 clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
c1 q 0 0.5f
x2 clk d_long reset_b vgnd vgnd vpwr vpwr q_long sky130_fd_sc_hd__dfrtp_1
c2 q_long 0 0.5f

* BOTH SLAVES HOLD THE STORED Q
.nodeset @SLAVES@

.tran 0.1p {tclk+1.5n} 0 0.2p
.meas tran before find v(q) at={tcapture+1.5n}
.meas tran before_long find v(q_long) at={tcapture+1.5n}
.meas tran edge when v(clk)=0.9 rise=2
.meas tran delay trig v(clk) val=0.9 rise=2 targ v(q_long) val=0.9 @Q_EDGE@=1
.meas tran crossing when v(q)=0.9 @Q_EDGE@=1 from={tclk}
.meas tran final find v(q) at={tclk+1.5n-1p}
.end
