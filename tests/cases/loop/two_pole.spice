* A linear two-pole cml_bias: the follower's output resistance and the rail capacitance make one pole,
* the gate resistor and capacitor the other
.subckt cml_bias VB VCC VEE
Xq_follower VCC gate VB VEE npn13G2
Xq_amp gate VB VEE transconductor
Rgate gate VEE {rgate}
Cgate gate VEE {cgate}
Rload VB VEE {rload}
.ends cml_bias

* tails that do not load VB
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Rload Y VCC 1k
Rload_n Y_N VCC 1k
.ends cml_buf_1
