* ideal.spice with one sg13_lv_nmos in the bias cell: d at 1.0 V, g at 1.25 V, s at 0.1 V, b on VEE
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Ey Y VEE A VEE 1
Ey_n Y_N VEE A_N VEE 1
Vtail tail VEE 1.2
Xq_tail tail VB VEE VEE npn13G2 Nx=1
.ends cml_buf_1

.subckt cml_bias VB VCC VEE
Vvb VB VEE 1.0
Vgate gate VEE 1.25
Vsource source VEE 0.1
Xm_switch VB gate source VEE sg13_lv_nmos w=1u l=130n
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
