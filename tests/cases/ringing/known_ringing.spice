* made-up cells for the ringing bench: cml_ef_1 shifts its inputs down by 0.9 V and passes them through
* 141.4 ohm and 2 nH into 75 fF. Every stand-in npn13G2 base adds 25 fF, so one clock pair makes 100 fF
* (zeta = 0.500, overshoot 16.30 % to a step) and four make 175 fF (zeta = 0.661, 6.28 %).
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
e_drive drive VEE A VEE 1
v_shift drive shifted 0.9
r_y shifted middle 141.42
l_y middle Y 2n
c_y Y VEE 75f
e_drive_n drive_n VEE A_N VEE 1
v_shift_n drive_n shifted_n 0.9
r_y_n shifted_n middle_n 141.42
l_y_n middle_n Y_N 2n
c_y_n Y_N VEE 75f
.ends cml_ef_1
