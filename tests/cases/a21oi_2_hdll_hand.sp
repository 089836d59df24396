* sky130_fd_sc_hdll__a21oi_2: A2 falls from DC with A1 high and B1 low, so Y rises into a capacitor
.param ramp=1352.55p load=0.788426f
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@NETLIST@"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va1 a1 0 1.8
vb1 b1 0 0
va2 a2 0 pwl(0 1.8 100p 1.8 {100p+ramp} 0)
x1 a1 a2 b1 vgnd vgnd vpwr vpwr y sky130_fd_sc_hdll__a21oi_2
c1 y 0 {load}

.tran 0.5p {100p+ramp+2n}
.meas tran rise_delay trig v(a2) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.end
