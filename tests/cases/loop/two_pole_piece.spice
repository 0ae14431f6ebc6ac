* two_pole.spice as the extractor splits it: the follower's emitter is on a piece of VB
.subckt cml_bias VB VCC VEE
Xq_follower VCC gate VB__n1 VEE npn13G2
Xq_amp gate VB VEE transconductor
Rw0 VB__n1 VB 1m
Rgate gate VEE {rgate}
Cgate gate VEE {cgate}
Rload VB VEE {rload}
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 1k
Rload_n Y_N VCC 1k
.ends cml_buf_1
