*
*

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends


******* EOF

*

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB
+ VPWR Y
* pull-up pair
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u

X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends


******* EOF

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
Xsky130_fd_sc_hd__inv_2_0 A VGND VNB VPB
+ VPWR mid sky130_fd_sc_hd__inv_2
Xsky130_fd_sc_hd__inv_2_1 mid VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_2
.ends sky130_fd_sc_hd__buf_2


******* EOF
