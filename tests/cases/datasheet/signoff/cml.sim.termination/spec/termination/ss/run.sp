* run at ss, 3.135 V, 125 C
.temp 125
.param vdd=3.135
