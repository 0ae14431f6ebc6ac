* both cells, with resistors only
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 545
Rload_n Y_N VCC 545
.ends cml_buf_1

.subckt cml_bias VB VCC VEE
Rtop VCC VB 2k
Rbottom VB VEE 1k
.ends cml_bias

* the flip-flop's outputs copy D and D_N
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
Eq Q VEE D VEE 1
Eq_n Q_N VEE D_N VEE 1
.ends cml_dff_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
Rlevel Y VEE 1k
Rlevel_n Y_N VEE 1k
.ends cml_ef_1
