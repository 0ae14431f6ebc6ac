cml_bias start-up from every node at 0 V, with a slow and a fast VCC ramp
* one buffer and 31 more on VB, the most that one bias cell feeds
* The 31 load tails are one extracted buffer, xload, whose VB current fload copies 30 more times. Their
* inputs follow VCC alone, so 31 instances would each draw that same current.
.param ramp=1u
vcc vcc 0 pwl(0 0 {ramp} {vdd})
xbias vb vcc 0 cml_bias
ba a 0 v = v(vcc)
ban a_n 0 v = max(v(vcc) - 0.38, 0)
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1
vload_sense vb vb_load 0
xload a a_n yl yl_n vb_load vcc 0 cml_buf_1
fload vb 0 vload_sense 30

.control
set num_threads=1
tran 2n 5u uic
meas tran vb_end find v(vb) at=4.98u
let outside = abs(v(vb) - vb_end) - 0.01 * vb_end
meas tran settle when outside=0 cross=last
let startup_slow_us = settle * 1e6
echo startup_slow_us = $&startup_slow_us

alterparam ramp=10n
reset
tran 0.2n 2u uic
meas tran vb_end find v(vb) at=1.98u
let outside = abs(v(vb) - vb_end) - 0.01 * vb_end
meas tran settle when outside=0 cross=last
let startup_fast_ns = settle * 1e9
echo startup_fast_ns = $&startup_fast_ns
.endc
.end
