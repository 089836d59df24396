.SUBCKT narrow_pass Y A G VNB
*.PININFO Y:O A:I G:I VNB:I
MMN1 Y G A VNB nfet_01v8 m=1 w=0.36 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2 Y G A VNB nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS narrow_pass


.SUBCKT too_narrow_pass Y A G VNB
*.PININFO Y:O A:I G:I VNB:I
MMN1 Y G A VNB nfet_01v8 m=1 w=0.30 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS too_narrow_pass
