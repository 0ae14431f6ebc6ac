* made-up npn13G2 card whose re line lost its closing quote and its vbic_re
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ tnom = 27
+ re = '5.00E+00*(4/Nx)**1
+ xre = -0.5
.ends npn13G2
