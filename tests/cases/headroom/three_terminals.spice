* an npn13G2 with its substrate terminal left out
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Xq_a Y_N A common npn13G2 Nx=1
.ends cml_buf_1

.subckt cml_bias VB VCC VEE
Xq_follower VCC VB VEE VEE npn13G2 Nx=1
.ends cml_bias

* the flip-flop's outputs copy D and D_N; its data transistor's emitter sits at a_v
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
Eq Q VEE D VEE 1
Eq_n Q_N VEE D_N VEE 1
Vcommon common VEE {a_v}
Xq_data Q_N D common VEE npn13G2 Nx=1
.ends cml_dff_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
Rlevel Y VEE 1k
Rlevel_n Y_N VEE 1k
.ends cml_ef_1
