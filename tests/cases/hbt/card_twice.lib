* made-up npn13G2 card that sets re twice
.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ tnom = 27
+ re = '5.00E+00*(4/Nx)**1*vbic_re'
+ xre = -0.5
+ RE = 6
.ends npn13G2
