* stand-in cml_buf_1: outputs follow the inputs through 500 ohm and 10 fF, 4.2 kohm across the supply
.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
rsupply VCC VEE 4.2k
ca A VEE 5f
can A_N VEE 6f
cvb VB VEE 3f
ey y_drive VEE A VEE 1
ry y_drive Y 500
cy Y VEE 10f
eyn y_n_drive VEE A_N VEE 1
ryn y_n_drive Y_N 500
cyn Y_N VEE 10f
.ends
