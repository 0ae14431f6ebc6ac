* sg13g2_hbt_mod.lib without cjep
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+selft=1

Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1

.model npn13G2_NX_vbic npn
+ level = 9
+ tnom = 27
+ re = '10*(1/Nx)*vbic_re'
+ xre = 0
+ cbeo = 0
+ cje = '2.0E-15*Nx*vbic_cje'
+ pe = 0.9
+ me = 0
+ aje = -0.5
+ cbco = '0.5E-15*Nx'
+ cjc = '0.5E-15*Nx*vbic_cjc'
+ pc = 0.6
+ mc = 0
+ ajc = -0.5
+ cjcp = '3.0E-15*vbic_cjcp'
+ ps = 0.5
+ ms = 0
+ ajs = -0.5
+ fc = 0.8
+ is = 1.0E-17
+ nf = 1.0
+ rbx = '40*(1/Nx)*vbic_rbx'
+ rbi = '60*(1/Nx)*vbic_rbx'
+ xrb = 0
+ tf = '2.0E-13*vbic_tf'

Rsub s1 bn R = '300+100*Nx'
.ends npn13G2
