* made-up extracted cml_buf_1 with an unreadable capacitor
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
C0 Y VEE 1f
C1 Y_N VEE
.ends cml_buf_1
