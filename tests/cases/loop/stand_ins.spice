* Linear stand-ins for the kit's npn13G2 and for a transconductor
.subckt npn13G2 c b e bn
Efollow inner bn b bn 1
Rout inner e {rout}
.ends npn13G2

.subckt transconductor out in ref
Gm out ref in ref {gm}
.ends transconductor
