* made-up extracted cml_buf_1, more wiring on Y_N than on Y
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
C0 Y_N VEE 3f
C1 Y VEE 1f
C2 A Y_N 0.2f
.ends cml_buf_1
