cml_bias: VB, its reference drop, its own current and the tail current it sets in one cml_buf_1
* one buffer on the rail and 31 more for the load step
* The 31 load tails are one extracted buffer, xload, whose VB current fload copies 30 more times. The
* loads' inputs are static, so 31 instances would each draw that same current.
* In a mismatch sample the copies repeat xload's draw where 31 instances would draw their own, which
* widens the spread of load_step_pct. No row samples that figure; the sampled one, swing_mv, is read
* before the loads join.
vcc vcc 0 {vdd}
vbias vcc vcc_bias 0
xbias vb vcc_bias 0 cml_bias
va a 0 {vdd}
van a_n 0 {vdd - 0.38}
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1
vload_sense vb_load vb_load_one 0
xload a a_n yl yl_n vb_load_one vcc 0 cml_buf_1
fload vb_load 0 vload_sense 30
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
let vb_loaded = v(vb)
echo vb_loaded = $&vb_loaded
.endc
.end
