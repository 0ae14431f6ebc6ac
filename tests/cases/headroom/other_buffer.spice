* a cml_buf_1 with none of the inner nets of ideal.spice, for a header that ngspice reads before the netlist
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
Ey Y VEE A VEE 1
Ey_n Y_N VEE A_N VEE 1
Rinner inner VEE 1k
.ends cml_buf_1
