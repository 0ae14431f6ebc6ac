* run at ss, 3.135 V, 125 C, res wcs, cap wcs, hbt wcs
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.lib cornerHBT.lib hbt_wcs_mismatch
.temp 125
.param vdd=3.135
