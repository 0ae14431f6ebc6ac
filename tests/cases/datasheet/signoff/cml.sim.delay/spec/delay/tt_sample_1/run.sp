* run at tt, 3.3 V, 25 C
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.temp 25
.param vdd=3.3
.include cells.spice
