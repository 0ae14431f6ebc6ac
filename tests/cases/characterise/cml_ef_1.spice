* stand-in cml_ef_1: outputs follow the inputs through 500 ohm and 10 fF, 6.6 kohm across the supply
.subckt cml_ef_1 A A_N Y Y_N VB VCC VEE
rsupply VCC VEE 6.6k
ca A VEE 2f
can A_N VEE 2.5f
cvb VB VEE 4f
ey y_drive VEE A VEE 1
ry y_drive Y 500
cy Y VEE 10f
eyn y_n_drive VEE A_N VEE 1
ryn y_n_drive Y_N 500
cyn Y_N VEE 10f
.ends
