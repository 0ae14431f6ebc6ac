* the buffer's pair in a subckt of its own, placed once, and the bias cell flat
.subckt pair Y Y_N A A_N common VEE
Xq_a Y_N A common VEE npn13G2 Nx=1
Xq_a_n Y A_N common VEE npn13G2 Nx=1
.ends pair

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Xpair Y Y_N A A_N common VEE pair
Xq_tail common VB degeneration VEE npn13G2 Nx=1
Rtail degeneration VEE 640
.ends cml_buf_1

.subckt cml_bias VB VCC VEE
Xq_follower VCC VB VEE VEE npn13G2 Nx=1
.ends cml_bias

* the flip-flop's outputs copy D and D_N
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
Eq Q VEE D VEE 1
Eq_n Q_N VEE D_N VEE 1
.ends cml_dff_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
Ey Y VEE A VEE 1
Ey_n Y_N VEE A_N VEE 1
.ends cml_ef_1
