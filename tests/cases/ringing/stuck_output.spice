* made-up cells for the ringing bench: a follower whose outputs never move
.subckt npn13G2 c b e bn Nx=1
rc c bn 1g
rb b bn 1g
re e bn 1g
cb b bn 25f
.ends npn13G2

.subckt rppd p n bn w=1u l=1u
r1 p n 640
.ends rppd

.subckt cml_bias VB VCC VEE
vref VB VEE 0.9
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
e_y Y VEE A VEE 1
e_y_n Y_N VEE A_N VEE 1
.ends cml_buf_1

.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
b_y Y VEE v = v(VCC) - 1.28 + 0 * v(A)
b_y_n Y_N VEE v = v(VCC) - 0.9 + 0 * v(A_N)
.ends cml_ef_1
