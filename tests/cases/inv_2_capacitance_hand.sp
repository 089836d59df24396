* sky130_fd_sc_hd__inv_2: charge drawn from the input source over one straight ramp from DC
.param ramp=166.667p load=1.236f start=20p before=0 after=1.8
.param @MODEL_PARAMS@
@MODEL_INCLUDES@
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pwl(0 {before} {start} {before} {start+ramp} {after})
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2
c1 y 0 {load}

.tran 0.1p {start+ramp+10p} 0 0.1p
.meas tran charge integ i(va) from={start} to={start+ramp}
.end
