* nfet_01v8 with two bins, and its special twin by include
.include "fet_bins_special.spice"

.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}

.model nshort_model.1 nmos
+ level=54 lmin=1.5e-7 lmax=1.8e-7
* the kit files put comments between continuation lines
+ wmin=4.2e-7 wmax=5.5e-7 rdswmin=0
.model nshort_model.2 nmos
+ level=54 lmin=1.5e-7 lmax=1.8e-7 wmin=5.5e-7 wmax=1e-6
.ends sky130_fd_pr__nfet_01v8
