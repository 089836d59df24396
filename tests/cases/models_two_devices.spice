* nfet_01v8 with three bins, and a pfet_01v8 that no cell uses
.param model_switch=1
.option scale=1.0u

* NMOS
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w} nf={nf}

.model nshort_model.1 nmos
+ level=54 lmin=1.5e-7 lmax=1.8e-7
* the kit files put comments between continuation lines
+ wmin=4.2e-7 wmax=5.5e-7 vth0=0.49
.model nshort_model.2 nmos
+ level=54 lmin=1.5e-7 lmax=1.8e-7 wmin=5.5e-7 wmax=1e-6 vth0=0.48
.model nshort_model.3 nmos
+ level=54 lmin=1.8e-7 lmax=5e-7 wmin=4.2e-7 wmax=1e-6 vth0=0.47
.model nshort_spare nmos level=54 vth0=0.5
.ends sky130_fd_pr__nfet_01v8

.param between_blocks=2

* PMOS
.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l=1 w=1 nf=1
msky130_fd_pr__pfet_01v8 d g s b pshort_model l={l} w={w} nf={nf}
.model pshort_model.1 pmos
+ level=54 lmin=1.5e-7 lmax=1e-6 wmin=4.2e-7 wmax=1e-5
.ends sky130_fd_pr__pfet_01v8
