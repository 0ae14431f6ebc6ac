* made-up extracted cml_buf_1, more wiring on Y than on Y_N
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
C0 Y VEE 3f
C1 Y_N VEE 1f
C2 A_N Y 0.2f
.ends cml_buf_1
