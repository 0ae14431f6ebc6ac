* made-up klayout-pex netlist of cml_buf_1 with a capacitor that has no value
.SUBCKT cml_buf_1 VB A A_N Y_N Y VCC VEE
X$1 VEE \$9 VEE rppd w=3e-06 l=7.16e-06 ps=0 b=0 m=1
X$2 Y_N VCC VEE rppd w=3e-06 l=6.03e-06 ps=0 b=0 m=1
X$3 Y VCC VEE rppd w=3e-06 l=6.03e-06 ps=0 b=0 m=1
X$4 \$4 VB \$9 VEE npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$5 Y_N A \$3 VEE npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$6 \$3 \$3 \$4 VEE npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$7 Y A_N \$3 VEE npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
Cext_1 \$3 \$4 0.4f
Cext_2 \$3 A
Cext_3 \$3 VEE 1.5f
Cext_4 \$3 Y 0.2f
Cext_5 A VEE 0.5f
Cext_6 A_N Y 0.05f
Cext_7 VEE Y 0.1f
Cext_8 VEE Y 1f
Cext_9 Y Y_N 0.02f
Cext_10 VCC Y 0.01f
.ENDS cml_buf_1
