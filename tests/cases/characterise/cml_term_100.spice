* stand-in cml_term_100: 50 ohm from P and from N to CT, and 1 pF from CT to VEE
.subckt cml_term_100 P N CT VCC VEE
rp P CT 50
rn N CT 50
cct CT VEE 1p
.ends
