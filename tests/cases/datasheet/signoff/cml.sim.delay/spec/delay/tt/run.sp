* run at tt, 3.3 V, 25 C
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.temp 25
.param vdd=3.3
.include cells.spice
