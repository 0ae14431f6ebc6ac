* a continuation line with nothing before it
+ VB VCC VEE
.subckt cml_bias VB VCC VEE
.ends cml_bias
