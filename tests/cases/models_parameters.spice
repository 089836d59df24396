* parameters only, which no trimming touches
.param
+ corner_shift=0.0
+ corner_scale=1.0
