* run at ss, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 125
.param vdd=3.135
