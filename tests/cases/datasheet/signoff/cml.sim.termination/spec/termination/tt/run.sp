* run at tt, 3.3 V, 25 C
.temp 25
.param vdd=3.3
