* Two cross-coupled hd inverters hold q, and a nand2 passes A through while q is high
.subckt gistwire_case_latch A VGND VNB VPB VPWR Y
xforward q VGND VNB VPB VPWR qb sky130_fd_sc_hd__inv_2
xback qb VGND VNB VPB VPWR q sky130_fd_sc_hd__inv_2
xout A q VGND VNB VPB VPWR Y sky130_fd_sc_hd__nand2_1
.ends gistwire_case_latch
