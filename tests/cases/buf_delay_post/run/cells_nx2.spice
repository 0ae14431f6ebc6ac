* made-up extracted cells, as signoff hands them to a run
.subckt cml_bias VB VCC VEE
Xq_ref VCC VB ref VEE npn13g2 nx=2
* a local net named like the buffer's output, which the buffer's wiring must not take in
Cw0 Y VEE 100f
Cw1 VB VEE 50f
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
X1 VCC Y_N VEE rppd l=6.03u w=3u b=0
X2 VCC Y VEE rppd l=6.03u w=3u b=0
Xq_a Y_N A common VEE npn13g2 nx=2
Xq_a_n Y A_N common VEE npn13g2 nx=2
Xq_tail tail VB degeneration VEE npn13g2 nx=2
Xq_level common common tail VEE npn13g2 nx=2
Cw0 Y VEE 1f
Cw1 Y_N VEE 1e-15
Cw2 A VEE 0.5f
Cw3 A_N VEE 0.5f
Cw4 Y Y_N 0.1f
Cw5 A_N Y 0.1f
Cw6 A Y_N 0.1f
Cw7 VEE common 5f
.ends cml_buf_1
