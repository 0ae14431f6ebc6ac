* Stand-in card file that holds npn13G2l only
.subckt npn13G2l c b e bn
.param Nx=1 El=2.5
Qnpn13G2l c b e s1 t npn13G2l_NX_vbic m=1
.model npn13G2l_NX_vbic npn
+ level = 9
+ tnom = 27
+ re = '3.19E+00*(2.5/El)*(4/Nx)**0.88*vbic_re'
+ xre = -0.42
.ends npn13G2l
