* two nfet sizes, written as the hd netlist and as the converted hdll one write them
.subckt pass_pair A B VGND VNB
X0 A VGND B VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 B VGND A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pass_pair

.subckt two_pairs A B C VGND VNB
Xleft A B VGND VNB pass_pair
Xright B C VGND VNB pass_pair
.ends two_pairs
