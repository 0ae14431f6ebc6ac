* made-up HBT corners
.LIB hbt_typ
.param vbic_re = 1.0 vbic_rbx = '2*0.5'
+ vbic_cje = 1.1
.include card.lib
.ENDL hbt_typ

.LIB hbt_stray
.param vbic_re = 1.0
.lib other.lib hbt_typ
.ENDL hbt_stray

.LIB hbt_twice
.param vbic_re = 1.0
.param VBIC_RE = 1.27
.ENDL hbt_twice
