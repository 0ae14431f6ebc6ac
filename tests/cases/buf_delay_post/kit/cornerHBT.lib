* made-up corner file for sg13g2_hbt_mod.lib
.LIB hbt_typ
.param vbic_cje = 1.0
.param vbic_cjc = 1.0
.param vbic_cjcp = 1.0
.param vbic_re = 1.0
.param vbic_rbx = 1.0
.param vbic_tf = 1.0

.include sg13g2_hbt_mod.lib
.ENDL hbt_typ

.LIB hbt_wcs
.param vbic_cje = 1.5
.param vbic_cjc = 1.0
.param vbic_cjcp = 1.0
.param vbic_re = 1.0
.param vbic_rbx = 2.0
.param vbic_tf = 1.0

.include sg13g2_hbt_mod.lib
.ENDL hbt_wcs

.LIB hbt_no_cjep
.param vbic_cje = 1.0
.param vbic_cjc = 1.0
.param vbic_cjcp = 1.0
.param vbic_re = 1.0
.param vbic_rbx = 1.0
.param vbic_tf = 1.0

.include hbt_no_cjep.lib
.ENDL hbt_no_cjep
