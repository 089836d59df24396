* sky130_fd_sc_hd__dfrtp_1: CLK high pulse of one width beside a twin flop clocked by a long pulse
.param width=95.3p slew=86.6025p start=50p
.param ramp={slew/0.6} long={1n+2*ramp} clocking_ramp={100p/0.6}
* tcapture clocks Q=0 in with D low, 1.5 ns before both timed pulses begin
.param tcapture={start+clocking_ramp/2} tpulse={tcapture+1.5n} stop={tpulse+1.5n}
.param @MODEL_PARAMS@
@MODEL_INCLUDES@
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25
.option seed=1

* SUPPLIES AND HELD INPUTS
vpwr vpwr 0 1.8
vgnd vgnd 0 0
vreset_b reset_b 0 1.8

* CLOCKING
* A 0.3 ns clock pulse captures the 0 that D holds, and D rises 0.5 ns after it.
* A braced difference is bracketed, because ngspice reads (time-{a-b}) as (time-a-b).
bclocking clocking 0 v=1.8*max(0, min(1, min((time-({tcapture-clocking_ramp/2}))/{clocking_ramp},
+ ({tcapture+0.3n+clocking_ramp/2}-time)/{clocking_ramp})))
bd d 0 v=1.8*max(0, min(1, (time-({tcapture+0.5n-clocking_ramp/2}))/{clocking_ramp}))

* CLOCK PULSES
* Each pulse is the lowest of its rising ramp, its falling ramp and the rail, so that a pulse
* narrower than its ramps is a triangle whose 50% crossings still lie one width apart.
bclk clk 0 v=v(clocking)+1.8*max(0, min(1, min((time-{tpulse})/{ramp}, ({tpulse+width+ramp}-time)/{ramp})))
bclk_long clk_long 0 v=v(clocking)+1.8*max(0, min(1, min((time-{tpulse})/{ramp}, ({tpulse+long+ramp}-time)/{ramp})))

* FLOPS AND LOADS
x1 clk d reset_b vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
c1 q 0 0.5f
x2 clk_long d reset_b vgnd vgnd vpwr vpwr q_long sky130_fd_sc_hd__dfrtp_1
c2 q_long 0 0.5f

* BOTH SLAVES HOLD Q=0
.nodeset v(x1.a_1108_47#)=0 v(x1.a_1283_21#)=1.8 v(x2.a_1108_47#)=0 v(x2.a_1283_21#)=1.8

.tran 0.1p {stop} 0 0.4p
.meas tran before find v(q) at={tpulse}
.meas tran before_long find v(q_long) at={tpulse}
.meas tran edge when v(clk)=0.9 rise=2
.meas tran delay trig v(clk_long) val=0.9 rise=2 targ v(q_long) val=0.9 rise=1
.meas tran crossing when v(q)=0.9 rise=1
.meas tran final find v(q) at={stop-1p}
.end
