* run at ss, 2.85 V, 125 C, res wcs, cap wcs, hbt wcs
.option seed=1 rshunt=1e12
.temp 125
.param vdd=2.85
.include cells.spice
vcc vcc 0 {vdd}
.end
