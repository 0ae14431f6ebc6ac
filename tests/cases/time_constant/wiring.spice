* made-up extracted cml_buf_1, wiring only
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Xq_a Y_N A common VEE npn13g2 nx=1
Xq_a_n Y A_N common VEE npn13g2 nx=1
C0 Y VEE 1f
C1 Y_N VEE 1e-15
C2 A VEE 0.5f
C3 A_N VEE 0.5f
C4 Y Y_N 0.1f
C5 A_N Y 0.1f
C6 A Y_N 0.1f
.ends cml_buf_1
