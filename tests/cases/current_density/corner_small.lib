* made-up HBT corners for the reader
.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_re = 1.0
.param vbic_rcx = 1.0
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_cje = 1.1
.param vbic_re = 1.5
.param vbic_rcx = 1.2
.ENDL hbt_wcs
