magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 258 6440 286
<< labels >>
rlabel metal1 3220 272 3220 272 0 W
<< end >>
