* special_nfet_01v8 with one bin below the range of nfet_01v8
.subckt sky130_fd_pr__special_nfet_01v8 d g s b
.param l=1 w=1
msky130_fd_pr__special_nfet_01v8 d g s b sky130_fd_pr__special_nfet_01v8__model l={l} w={w}

.model sky130_fd_pr__special_nfet_01v8__model.0 nmos
+ level=54 lmin=1.5e-7 lmax=1.8e-7 wmin=3.6e-7 wmax=4.2e-7
.ends sky130_fd_pr__special_nfet_01v8
