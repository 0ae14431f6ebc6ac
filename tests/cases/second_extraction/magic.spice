* made-up Magic extraction of cml_buf_1
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
X0 degeneration VEE VEE rppd l=7.16u w=3u b=0
X1 VCC Y_N VEE rppd l=6.03u w=3u b=0
X2 VCC Y VEE rppd l=6.03u w=3u b=0
Xq_a Y_N A common VEE npn13g2 nx=1
Xq_a_n Y A_N common VEE npn13g2 nx=1
Xq_tail tail VB degeneration VEE npn13g2 nx=1
Xq_level common common tail VEE npn13g2 nx=1
Cw0 A_N Y 0.09f
Cw1 VEE Y 0.8f
Cw2 Y common 0.3f
Cw3 Y net_8_82_15_01 0.15f
Cw4 VEE net_8_82_15_01 2f
Rfloat0 net_8_82_15_01 0 1e15
.ends cml_buf_1
