* An inverter beside a loop with no DC solution: the source drives x low while x is high and high while it is low
.subckt gistwire_case_no_op A VGND VNB VPB VPWR Y
xinv A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2
bloop x VGND v = v(xr) > 0.9 ? 0 : 1.8
rloop x xr 1k
cloop xr VGND 1f
.ends gistwire_case_no_op
