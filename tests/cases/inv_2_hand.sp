* sky130_fd_sc_hd__inv_2: one input rise and fall through a straight ramp, loaded by a capacitor
.param ramp=166.667p load=10f half=3n
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pwl(0 0 100p 0 {100p+ramp} 1.8 {100p+ramp+half} 1.8 {100p+2*ramp+half} 0)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2
c1 y 0 {load}

.tran 0.2p {200p+2*ramp+2*half}
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
.end
