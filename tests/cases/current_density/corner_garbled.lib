* made-up HBT corners, hbt_wcs with an unreadable vbic_re
.LIB hbt_typ
.param vbic_re = 1.0
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_re = 1,5
.ENDL hbt_wcs
