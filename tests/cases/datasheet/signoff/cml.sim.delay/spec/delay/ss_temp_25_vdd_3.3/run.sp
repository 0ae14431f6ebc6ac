* run at ss, 3.3 V, 25 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.temp 25
.param vdd=3.3
.include cells.spice
