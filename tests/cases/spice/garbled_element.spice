* an element whose parameter has no value
.subckt cml_bias VB VCC VEE
Xq_follower VCC gate VB VEE npn13G2 Nx=
.ends cml_bias
