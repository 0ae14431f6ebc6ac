* made-up cells for the delay bench: an output that never moves
.subckt cml_bias VB VCC VEE
vref VB VEE 0.9
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
b_y Y 0 v = v(VCC) - 0.38 + 0 * v(A)
b_y_n Y_N 0 v = v(VCC) + 0 * v(A_N)
.ends cml_buf_1
