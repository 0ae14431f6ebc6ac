* both cells, with resistors only
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 545
Rload_n Y_N VCC 545
.ends cml_buf_1

.subckt cml_bias VB VCC VEE
Rtop VCC VB 2k
Rbottom VB VEE 1k
.ends cml_bias

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
Rlevel Y VEE 1k
Rlevel_n Y_N VEE 1k
.ends cml_ef_1
