cml_bias VB after VCC steps from 3.135 V to 3.465 V and back in 10 ns
* one buffer and 31 more on VB, the most that one bias cell feeds
* The 31 load tails are one extracted buffer, xload, whose VB current fload copies 30 more times. Their
* inputs follow VCC alone, so 31 instances would each draw that same current.
vcc vcc 0 pwl(0 3.135 2u 3.135 2.01u 3.465 4u 3.465 4.01u 3.135 6u 3.135)
xbias vb vcc 0 cml_bias
ba a 0 v = v(vcc)
ban a_n 0 v = v(vcc) - 0.38
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1
vload_sense vb vb_load 0
xload a a_n yl yl_n vb_load vcc 0 cml_buf_1
fload vb 0 vload_sense 30

.control
set num_threads=1
tran 0.5n 6u
meas tran vb_before find v(vb) at=1.99u
let deviation = abs(v(vb) - vb_before) * 1000
meas tran step_vb_mv max deviation from=2u to=6u
.endc
.end
