* Stand-in npn13G2 card whose re uses a parameter that the tool does not know
* The npn13G2l card comes first and must not be read.
.subckt npn13G2l c b e bn
.param Nx=1 El=2.5
Qnpn13G2l c b e s1 t npn13G2l_NX_vbic m=1
.model npn13G2l_NX_vbic npn
+ level = 9
+ tnom = 27
+ re = '3.19E+00*(2.5/El)*(4/Nx)**0.88*vbic_re'
+ xre = -0.42
.ends npn13G2l

.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 25
+ re = '1.0E+01*(4/Nx)**1*vbic_re*re_scale'
+ rcx = '1.3E+01*(4/Nx)**1*vbic_rcx'
+ xre = -0.5
+ xrb = 0.90
.ends npn13G2
