* two cells, one element continued over two lines, and an end-of-line comment
.subckt cml_bias VB VCC VEE
Xq_follower VCC gate VB VEE npn13G2 ; the follower
+ Nx=1
Rgate gate VEE 10k
Vref gate_ref VEE dc 1.2
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 545
+ m=1
Cload Y VEE 2f
.ends cml_buf_1
.end
