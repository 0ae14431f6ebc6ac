* the degeneration resistor runs to the level diode's emitter, not to VEE
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
X0 degeneration tail VEE rppd l=3.6u w=2u b=0
X1 VCC Y_N VEE rppd l=3.91u w=2u b=0
X2 VCC Y VEE rppd l=3.91u w=2u b=0
Xq_a Y_N A common VEE npn13g2 nx=1
Xq_a_n Y A_N common VEE npn13g2 nx=1
Xq_tail tail VB degeneration VEE npn13g2 nx=1
Xq_level common common tail VEE npn13g2 nx=1
.ends cml_buf_1
