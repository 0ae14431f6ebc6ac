* A controlled source in the cell, which the bench does not read
.subckt cml_bias VB VCC VEE
Xq_follower VCC gate VB VEE npn13G2
Gamp VEE gate VB VEE 0.28
Rgate gate VEE 10k
Cgate gate VEE 5p
Rload VB VEE 50
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 1k
Rload_n Y_N VCC 1k
.ends cml_buf_1
