* run at tt, 3.3 V, 25 C
.lib cornerHBT.lib hbt_typ_mismatch
