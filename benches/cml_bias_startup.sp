cml_bias start-up from every node at 0 V, with a slow and a fast VCC ramp
.param ramp=1u
vcc vcc 0 pwl(0 0 {ramp} {vdd})
xbias vb vcc 0 cml_bias
ba a 0 v = v(vcc)
ban a_n 0 v = max(v(vcc) - 0.38, 0)
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1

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
