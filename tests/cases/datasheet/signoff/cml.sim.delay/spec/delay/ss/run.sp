* run at ss, 2.85 V, 125 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.temp 125
.param vdd=2.85
.include cells.spice
