* Stand-in cells for the post script. cml_bias holds an Xq_a of its own, which must not be read.
* cml_buf_1
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
X0 degeneration VEE VEE rppd l=7.16u w=3u b=0
X1 VCC Y_N VEE rppd l=6.03u w=3u b=0
X2 VCC Y VEE rppd l=6.03u w=3u b=0
Xq_a Y_N A common VEE npn13g2 nx=1
Xq_a_n Y A_N common VEE npn13g2 nx=1
Xq_tail tail VB degeneration VEE npn13g2 nx=1
Xq_level common common tail VEE npn13g2 nx=1
.ends cml_buf_1
* cml_bias, extracted by Magic
.subckt cml_bias VB VCC VEE
Xq_a n1 n1 VEE VEE npn13g2 nx=4
Xq_follower follower gate VB VEE npn13g2 nx=1
.ends cml_bias
* cml_dff_1: only its output pair is read
.subckt cml_dff_1 D D_N CK CK_N Q Q_N VB VCC VEE
Xslave_q_data Q_N stored slave_data_common VEE npn13g2 nx=1
Xslave_q_data_n Q stored_n slave_data_common VEE npn13g2 nx=1
.ends cml_dff_1
