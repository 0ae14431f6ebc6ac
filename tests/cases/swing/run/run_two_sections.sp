* run at tt, 3 V, 25 C
.lib ../kit/cornerRES.lib res_typ
.lib ../kit/cornerHBT.lib hbt_typ
.lib ../kit/cornerHBT.lib hbt_wcs
.option seed=1 rshunt=1e12
.temp 25
.param vdd=3.3
.include cells.spice
vcc vcc 0 {vdd}
.end
