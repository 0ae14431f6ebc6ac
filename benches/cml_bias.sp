cml_bias: VB, its reference drop, its own current and the tail current it sets in one cml_buf_1
* one buffer on the rail and 31 more for the load step
* The 31 load buffers are separate instances. An m=31 on one instance would multiply only its
* resistors, because the kit's npn13G2 subcircuit fixes m=1 on its transistor.
vcc vcc 0 {vdd}
vbias vcc vcc_bias 0
xbias vb vcc_bias 0 cml_bias
va a 0 {vdd}
van a_n 0 {vdd - 0.38}
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1
xload1 a a_n yl1 yl_n1 vb_load vcc 0 cml_buf_1
xload2 a a_n yl2 yl_n2 vb_load vcc 0 cml_buf_1
xload3 a a_n yl3 yl_n3 vb_load vcc 0 cml_buf_1
xload4 a a_n yl4 yl_n4 vb_load vcc 0 cml_buf_1
xload5 a a_n yl5 yl_n5 vb_load vcc 0 cml_buf_1
xload6 a a_n yl6 yl_n6 vb_load vcc 0 cml_buf_1
xload7 a a_n yl7 yl_n7 vb_load vcc 0 cml_buf_1
xload8 a a_n yl8 yl_n8 vb_load vcc 0 cml_buf_1
xload9 a a_n yl9 yl_n9 vb_load vcc 0 cml_buf_1
xload10 a a_n yl10 yl_n10 vb_load vcc 0 cml_buf_1
xload11 a a_n yl11 yl_n11 vb_load vcc 0 cml_buf_1
xload12 a a_n yl12 yl_n12 vb_load vcc 0 cml_buf_1
xload13 a a_n yl13 yl_n13 vb_load vcc 0 cml_buf_1
xload14 a a_n yl14 yl_n14 vb_load vcc 0 cml_buf_1
xload15 a a_n yl15 yl_n15 vb_load vcc 0 cml_buf_1
xload16 a a_n yl16 yl_n16 vb_load vcc 0 cml_buf_1
xload17 a a_n yl17 yl_n17 vb_load vcc 0 cml_buf_1
xload18 a a_n yl18 yl_n18 vb_load vcc 0 cml_buf_1
xload19 a a_n yl19 yl_n19 vb_load vcc 0 cml_buf_1
xload20 a a_n yl20 yl_n20 vb_load vcc 0 cml_buf_1
xload21 a a_n yl21 yl_n21 vb_load vcc 0 cml_buf_1
xload22 a a_n yl22 yl_n22 vb_load vcc 0 cml_buf_1
xload23 a a_n yl23 yl_n23 vb_load vcc 0 cml_buf_1
xload24 a a_n yl24 yl_n24 vb_load vcc 0 cml_buf_1
xload25 a a_n yl25 yl_n25 vb_load vcc 0 cml_buf_1
xload26 a a_n yl26 yl_n26 vb_load vcc 0 cml_buf_1
xload27 a a_n yl27 yl_n27 vb_load vcc 0 cml_buf_1
xload28 a a_n yl28 yl_n28 vb_load vcc 0 cml_buf_1
xload29 a a_n yl29 yl_n29 vb_load vcc 0 cml_buf_1
xload30 a a_n yl30 yl_n30 vb_load vcc 0 cml_buf_1
xload31 a a_n yl31 yl_n31 vb_load vcc 0 cml_buf_1
sload vb vb_load switch 0 sw_load
.model sw_load sw vt=0.5 vh=0.1 ron=1m roff=1e12
vswitch switch 0 0

.control
set num_threads=1
op
let vb_v = v(vb)
let bias_ma = i(vbias) * 1000
let tail_one = i(vtail) * 1000
let reference_mv = (v(vb) - v(xbias.n2)) * 1000
let swing_mv = (v(vcc) - v(y_n)) * 1000
echo vb = $&vb_v
echo reference_mv = $&reference_mv
echo bias_ma = $&bias_ma
echo tail_ma = $&tail_one
echo swing_mv = $&swing_mv
set tail_one = $&tail_one

alter vswitch dc = 1
op
let tail_many = i(vtail) * 1000
let load_pct = 100 * (tail_many - $tail_one) / $tail_one
echo load_step_pct = $&load_pct
.endc
.end
