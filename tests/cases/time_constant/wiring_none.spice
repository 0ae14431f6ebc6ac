* made-up extracted cml_buf_1 without wiring
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Xq_a Y_N A common VEE npn13g2 nx=1
.ends cml_buf_1
