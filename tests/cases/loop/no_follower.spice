* The only npn13G2 on VB is diode-connected there, so there is no follower to break
.subckt cml_bias VB VCC VEE
Xq_diode VCC VB VB VEE npn13G2
Rload VB VEE {rload}
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 1k
Rload_n Y_N VCC 1k
.ends cml_buf_1
