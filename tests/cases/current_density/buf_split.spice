* loads and degeneration split: Y's load in two rppd in series, Y_N's as a plain R, the degeneration
* as two rppd in parallel, and Y reached through a wiring piece
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Xr_load_top VCC mid VEE rppd w=2u l=1.9u
Xr_load_bottom mid Y__1 VEE rppd w=2u l=1.9u m=2
Rw0 Y__1 Y 0.8
R7 Y_N VCC 540
Xr_deg_a degeneration VEE VEE rppd w=2u l=7.2u
Xr_deg_b VEE degeneration VEE rppd w=2u l=7.2u
Xq_a Y_N A common VEE npn13G2 Nx=1
Xq_a_n Y A_N common VEE npn13G2 Nx=1
Xq_tail tail VB degeneration VEE npn13G2 Nx=1
Xq_level common common tail VEE npn13G2 Nx=1
Cw0 mid VEE 1e-16
.ends cml_buf_1
