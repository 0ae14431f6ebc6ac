* run at ss, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs
.lib ../kit/cornerHBT.lib hbt_nothing
.option seed=1 rshunt=1e12
.temp 125
.param vdd=3.135
.include cells.spice
vcc vcc 0 {vdd}
.end
