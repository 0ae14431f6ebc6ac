cml_bias VB after VCC steps from 3.135 V to 3.465 V and back in 10 ns
* one buffer and 31 more on VB, the most that one bias cell feeds
* The 31 load buffers are separate instances. An m=31 on one instance would multiply only its
* resistors, because the kit's npn13G2 subcircuit fixes m=1 on its transistor.
vcc vcc 0 pwl(0 3.135 2u 3.135 2.01u 3.465 4u 3.465 4.01u 3.135 6u 3.135)
xbias vb vcc 0 cml_bias
ba a 0 v = v(vcc)
ban a_n 0 v = v(vcc) - 0.38
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1
xload1 a a_n yl1 yl_n1 vb vcc 0 cml_buf_1
xload2 a a_n yl2 yl_n2 vb vcc 0 cml_buf_1
xload3 a a_n yl3 yl_n3 vb vcc 0 cml_buf_1
xload4 a a_n yl4 yl_n4 vb vcc 0 cml_buf_1
xload5 a a_n yl5 yl_n5 vb vcc 0 cml_buf_1
xload6 a a_n yl6 yl_n6 vb vcc 0 cml_buf_1
xload7 a a_n yl7 yl_n7 vb vcc 0 cml_buf_1
xload8 a a_n yl8 yl_n8 vb vcc 0 cml_buf_1
xload9 a a_n yl9 yl_n9 vb vcc 0 cml_buf_1
xload10 a a_n yl10 yl_n10 vb vcc 0 cml_buf_1
xload11 a a_n yl11 yl_n11 vb vcc 0 cml_buf_1
xload12 a a_n yl12 yl_n12 vb vcc 0 cml_buf_1
xload13 a a_n yl13 yl_n13 vb vcc 0 cml_buf_1
xload14 a a_n yl14 yl_n14 vb vcc 0 cml_buf_1
xload15 a a_n yl15 yl_n15 vb vcc 0 cml_buf_1
xload16 a a_n yl16 yl_n16 vb vcc 0 cml_buf_1
xload17 a a_n yl17 yl_n17 vb vcc 0 cml_buf_1
xload18 a a_n yl18 yl_n18 vb vcc 0 cml_buf_1
xload19 a a_n yl19 yl_n19 vb vcc 0 cml_buf_1
xload20 a a_n yl20 yl_n20 vb vcc 0 cml_buf_1
xload21 a a_n yl21 yl_n21 vb vcc 0 cml_buf_1
xload22 a a_n yl22 yl_n22 vb vcc 0 cml_buf_1
xload23 a a_n yl23 yl_n23 vb vcc 0 cml_buf_1
xload24 a a_n yl24 yl_n24 vb vcc 0 cml_buf_1
xload25 a a_n yl25 yl_n25 vb vcc 0 cml_buf_1
xload26 a a_n yl26 yl_n26 vb vcc 0 cml_buf_1
xload27 a a_n yl27 yl_n27 vb vcc 0 cml_buf_1
xload28 a a_n yl28 yl_n28 vb vcc 0 cml_buf_1
xload29 a a_n yl29 yl_n29 vb vcc 0 cml_buf_1
xload30 a a_n yl30 yl_n30 vb vcc 0 cml_buf_1
xload31 a a_n yl31 yl_n31 vb vcc 0 cml_buf_1

.control
set num_threads=1
tran 0.5n 6u
meas tran vb_before find v(vb) at=1.99u
let deviation = abs(v(vb) - vb_before) * 1000
meas tran step_vb_mv max deviation from=2u to=6u
.endc
.end
