* a buffer in the form the extractor writes: resistors renamed, wiring capacitors, floating metal tied off
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
X0 degeneration VEE VEE rppd l=3.6u w=2u b=0
X1 VCC Y_N VEE rppd l=3.91u w=2u b=0
X2 VCC Y VEE rppd l=3.91u
+ w=2u b=0
Xq_a Y_N A common VEE npn13g2 nx=1
Xq_a_n Y A_N common VEE npn13g2 nx=1
Xq_tail tail VB degeneration VEE npn13g2 nx=1
Xq_level common common tail VEE npn13g2 nx=1
Cw0 Y VEE 6.9e-16
Cw1 Y_N VEE 7.0e-16
Cw2 VB degeneration 3.5e-16
Rfloat0 net_17_72_1_7 0 1e15
.ends cml_buf_1
