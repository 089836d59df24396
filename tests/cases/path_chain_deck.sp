* captured from OpenSTA 3.1.0 write_path_spice through gistwire.paths.sta.run on path_chain.v, its model include made relative; Path from ff0/Q v to ff1/D v
.include "no_models.spice"
.include "path1_1.subckt"
.tran 1e-13 3.1e-08

.print tran v(clk) v(ff0/CLK) v(ff0/Q) v(u1/A) v(u1/Y) v(u2/A1) v(u2/Y) v(ff1/D)

**************
* Input source
**************

v1 clk 0 pwl(
+0.000e+00 0.000e+00
+9.958e-10 0.000e+00
+1.004e-09 1.800e+00
+5.996e-09 1.800e+00
+6.004e-09 0.000e+00
+1.100e-08 0.000e+00
+1.100e-08 1.800e+00
+1.600e-08 1.800e+00
+1.600e-08 0.000e+00
+2.100e-08 0.000e+00
+2.100e-08 1.800e+00
+2.600e-08 1.800e+00
+2.600e-08 0.000e+00
+3.100e-08 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 clk ff0/CLK stage1
xstage2 ff0/CLK ff0/Q u1/A stage2
xstage3 u1/A u1/Y u2/A1 stage3
xstage4 u2/A1 u2/Y ff1/D stage4

***************
* Stage subckts
***************

.subckt stage1 clk ff0/CLK
* Net clk
* Net has no parasitics.
R1 clk ff0/CLK 1.000e-04
R2 clk ff1/CLK 1.000e-04
R3 clk ff2/CLK 1.000e-04
.ends

.subckt stage2 ff0/CLK ff0/Q u1/A
* Gate ff0 CLK -> Q
xff0 ff0/CLK ff0/D ff0/RESET_B ff0/VGND ff0/VNB ff0/VPB ff0/VPWR ff0/Q sky130_fd_sc_hd__dfrtp_1
v1 ff0/D 0 0.000
v2 ff0/RESET_B 0 0.000
v3 ff0/VGND 0 0.000
v4 ff0/VNB 0 0.000
v5 ff0/VPB 0 1.800
v6 ff0/VPWR 0 1.800

* Load pins
* Net q0
* Net has no parasitics.
R1 ff0/Q u1/A 1.000e-04
.ends

.subckt stage3 u1/A u1/Y u2/A1
* Gate u1 A -> Y
xu1 u1/A u1/VGND u1/VNB u1/VPB u1/VPWR u1/Y sky130_fd_sc_hd__inv_2
v1 u1/VGND 0 0.000
v2 u1/VNB 0 0.000
v3 u1/VPB 0 1.800
v4 u1/VPWR 0 1.800

* Load pins
xff2 ff2/CLK ff2/D ff2/RESET_B ff2/VGND ff2/VNB ff2/VPB ff2/VPWR ff2/Q sky130_fd_sc_hd__dfrtp_1
v5 ff2/CLK 0 0.000
v6 ff2/RESET_B 0 0.000
v7 ff2/VGND 0 0.000
v8 ff2/VNB 0 0.000
v9 ff2/VPB 0 1.800
v10 ff2/VPWR 0 1.800

* Net n1
* Net has no parasitics.
R1 u1/Y u2/A1 1.000e-04
R2 u1/Y ff2/D 1.000e-04
.ends

.subckt stage4 u2/A1 u2/Y ff1/D
* Gate u2 A1 -> Y
xu2 u2/A1 u2/A2 u2/B1 u2/VGND u2/VNB u2/VPB u2/VPWR u2/Y sky130_fd_sc_hd__a21oi_2
v1 u2/A2 0 1.800
v2 u2/B1 0 0.000
v3 u2/VGND 0 0.000
v4 u2/VNB 0 0.000
v5 u2/VPB 0 1.800
v6 u2/VPWR 0 1.800

* Load pins
* Net n2
* Net has no parasitics.
R1 u2/Y ff1/D 1.000e-04
.ends

.end
