* made-up corner file for hbt_flat.lib
.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_cjc = 1.0
.param vbic_cjcp = 1.0
.param vbic_rbx = 1.0
.param vbic_tf = 1.0

.include hbt_flat.lib
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_cje = 1.5
.param vbic_cjc = 1.0
.param vbic_cjcp = 1.0
.param vbic_rbx = 2.0
.param vbic_tf = 1.0

.include hbt_flat.lib
.ENDL hbt_wcs
