cml_bias VB after VCC steps from 2.85 V to 3.15 V and back in 10 ns
vcc vcc 0 pwl(0 2.85 2u 2.85 2.01u 3.15 4u 3.15 4.01u 2.85 6u 2.85)
xbias vb vcc 0 cml_bias
ba a 0 v = v(vcc)
ban a_n 0 v = v(vcc) - 0.38
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1

.control
set num_threads=1
tran 0.5n 6u
meas tran vb_before find v(vb) at=1.99u
let deviation = abs(v(vb) - vb_before) * 1000
meas tran step_vb_mv max deviation from=2u to=6u
.endc
.end
