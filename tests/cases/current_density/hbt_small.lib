* made-up npn13G2 card for the reader: re 5 ohm at Nx = 4, xre -0.5, tnom 27
.subckt npn13G2l c b e bn
.model npn13G2l_vbic npn
+ tnom = 27
+ re = '9.00E+00*(4/Nx)**1*vbic_re'
+ xre = -0.1
.ends npn13G2l

.subckt npn13G2 c b e bn
.param Nx=1
Qnpn13G2 c b e bn npn13G2_NX_vbic
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ re = '5.00E+00*(4/Nx)**1*vbic_re'
+ rcx = '1.3E+01*(4/Nx)**1*vbic_rcx'
+ xre = -0.5
+ xrb = 0.90
.ends npn13G2
