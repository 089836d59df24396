magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 0 2000 28
rect 0 56 2000 84
<< labels >>
rlabel metal1 1000 14 1000 14 0 A
rlabel metal1 1000 70 1000 70 0 B
<< end >>
