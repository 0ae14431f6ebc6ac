* stand-in cml_buf_1 with a resistor that has no value
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
rsupply VCC VEE
.ends
