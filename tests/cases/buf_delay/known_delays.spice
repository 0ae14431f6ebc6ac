* made-up cells for the delay bench: Y copies A 3 ps late on its rise and 6 ps late on its fall
.subckt cml_bias VB VCC VEE
vref VB VEE 0.9
.ends cml_bias

.subckt cml_buf_1 A A_N Y Y_N VB VCC VEE
* each ideal line is matched at both ends and driven at twice A, so its far end is A delayed
e_early drive_early 0 A 0 2
r_early drive_early early_in 50
t_early early_in 0 early 0 z0=50 td=3p
r_early_end early 0 50
e_late drive_late 0 A 0 2
r_late drive_late late_in 50
t_late late_in 0 late 0 z0=50 td=6p
r_late_end late 0 50
* The greater copy is taken, so the earlier one leads a rising edge and the later one a falling
* edge. A plain max() stalls ngspice at its kink, so a smooth one with a 10 mV knee is used. It
* reads 5 mV high where the copies agree, which moves the 50 % crossings by 0.13 ps, so the
* bench must give 3.13 ps on the rise and 5.87 ps on the fall.
b_y Y 0 v = 0.5 * (v(early) + v(late)) + 0.5 * sqrt((v(early) - v(late)) ** 2 + 1e-4)
b_y_n Y_N 0 v = 2 * v(VCC) - 0.38 - v(Y)
.ends cml_buf_1
