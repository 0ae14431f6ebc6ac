* Buffer and bias cells made of ideal sources. The buffer's outputs copy its inputs, so a buffer driven
* from pulses passes them on. The header sets tail_v, a_v, vb_v, degeneration_v and level_v.
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Ey Y VEE A VEE 1
Ey_n Y_N VEE A_N VEE 1
Vcommon common VEE {a_v}
Vtail tail VEE {tail_v}
Vdegeneration degeneration VEE {degeneration_v}
Xq_a Y_N A common VEE npn13G2 Nx=1
Xq_tail tail VB degeneration VEE npn13G2 Nx=1
.ends cml_buf_1

.subckt cml_bias VB VCC VEE
Vvb VB VEE {vb_v}
Rload VB VEE 1k
Xq_follower VCC VB VEE VEE npn13G2 Nx=1
.ends cml_bias

* the flip-flop's outputs copy D and D_N; its data transistor's emitter sits at a_v
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
Eq Q VEE D VEE 1
Eq_n Q_N VEE D_N VEE 1
Vcommon common VEE {a_v}
Xq_data Q_N D common VEE npn13G2 Nx=1
.ends cml_dff_1

* the follower copies its inputs too; its source sits at level_v over the buffer's degeneration_v
.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
Ey Y VEE A VEE 1
Ey_n Y_N VEE A_N VEE 1
Vlevel level VEE {level_v}
Vdegeneration degeneration VEE {degeneration_v}
Xq_source level VB degeneration VEE npn13G2 Nx=1
.ends cml_ef_1
