* run at ss, 3.3 V, 25 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 25
.param vdd=3.3
