* Stand-ins for the kit's npn13G2 and sg13_lv_nmos: a high resistance from every terminal, so that the
* ideal sources of the cells set their voltages
.subckt npn13G2 c b e bn Nx=1
Rc c bn 1g
Rb b bn 1g
Re e bn 1g
.ends npn13G2

.subckt sg13_lv_nmos d g s b w=1u l=1u
Rd d b 1g
Rg g b 1g
Rs s b 1g
.ends sg13_lv_nmos

.subckt rppd p n bn w=1u l=1u
R1 p n 1k
.ends rppd
