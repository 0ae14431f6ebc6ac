cml_bias: VB, its reference drop, its own current and the tail current it sets in one cml_buf_1
* one buffer on the rail and 31 more for the load step
vcc vcc 0 {vdd}
vbias vcc vcc_bias 0
xbias vb vcc_bias 0 cml_bias
va a 0 {vdd}
van a_n 0 {vdd - 0.38}
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1
xload a a_n yl yl_n vb_load vcc 0 cml_buf_1 m=31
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
echo vb = $&vb_v
echo reference_mv = $&reference_mv
echo bias_ma = $&bias_ma
echo tail_ma = $&tail_one
set tail_one = $&tail_one

alter vswitch dc = 1
op
let tail_many = i(vtail) * 1000
let load_pct = 100 * (tail_many - $tail_one) / $tail_one
echo load_step_pct = $&load_pct
.endc
.end
