* Two npn13G2 drive VB from other nets, so the break point is not known
.subckt cml_bias VB VCC VEE
Xq_follower VCC gate VB VEE npn13G2
Xq_spare VCC gate VB__n2 VEE npn13G2
Xq_amp gate VB VEE transconductor
Rw0 VB__n2 VB 1m
Rgate gate VEE {rgate}
Cgate gate VEE {cgate}
Rload VB VEE {rload}
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 1k
Rload_n Y_N VCC 1k
.ends cml_buf_1
