magic
tech sky130A
magscale 1 2
timestamp 0
use sky130_fd_sc_hd__a21oi_2  a21oi_0
timestamp 0
transform 1 0 0 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_1
timestamp 0
transform 1 0 644 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_2
timestamp 0
transform 1 0 1288 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_3
timestamp 0
transform 1 0 1932 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_4
timestamp 0
transform 1 0 2576 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_5
timestamp 0
transform 1 0 3220 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_6
timestamp 0
transform 1 0 3864 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_7
timestamp 0
transform 1 0 4508 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_8
timestamp 0
transform 1 0 5152 0 1 0
box -38 -48 682 592
use sky130_fd_sc_hd__a21oi_2  a21oi_9
timestamp 0
transform 1 0 5796 0 1 0
box -38 -48 682 592
<< metal1 >>
rect 0 258 6440 286
<< labels >>
rlabel metal1 3220 272 3220 272 0 W
<< end >>
