* stand-in cml_bias: a divider
.subckt cml_bias VB VCC VEE
rtop VCC VB 1k
rbottom VB VEE 1k
.ends
