cml_swing: swing, balance and tail current of cml_buf_1 and cml_ef_1 at DC, with VB from cml_bias
* The inputs hang from VCC, so the same two sources give A high and then A low by alter.
* vb_sense and vee_return carry the tail base and emitter currents, a second reading of the tail.
* cml_ef_1 follows the buffer's outputs, so its swing is that of a real A-level pair one Vbe down.
vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias
vb_sense vb vb_buffer 0
va a vcc 0
van a_n vcc -0.38
vee_return vee_buffer 0 0
xbuf a a_n y y_n vb_buffer vcc vee_buffer cml_buf_1
xef y y_n ey ey_n vb vcc 0 cml_ef_1

.control
set num_threads=1

* A high
op
let tail = @q.xbuf.xq_tail.qnpn13g2[ic] * 1000
let tail_kcl = (i(vee_return) - i(vb_sense)) * 1000
let error = 100 * (tail - 0.7) / 0.7
echo tail_high_ma = $&tail
echo tail_kcl_high_ma = $&tail_kcl
echo tail_ma = $&tail
echo tail_error_pct = $&error
let y_high = v(y)
let y_n_low = v(y_n)
set y_high = $&y_high
set y_n_low = $&y_n_low
let ey_high = v(ey)
let ey_n_low = v(ey_n)
set ey_high = $&ey_high
set ey_n_low = $&ey_n_low
let source = @q.xef.xq_source.qnpn13g2[ic] * 1000
let source_n = @q.xef.xq_source_n.qnpn13g2[ic] * 1000
let error = 100 * (source - 0.7) / 0.7
let error_n = 100 * (source_n - 0.7) / 0.7
echo ef_tail_ma = $&source
echo ef_tail_ma = $&source_n
echo tail_error_pct = $&error
echo tail_error_pct = $&error_n

* A low
alter va dc = -0.38
alter van dc = 0
op
let tail = @q.xbuf.xq_tail.qnpn13g2[ic] * 1000
let tail_kcl = (i(vee_return) - i(vb_sense)) * 1000
let error = 100 * (tail - 0.7) / 0.7
echo tail_low_ma = $&tail
echo tail_kcl_low_ma = $&tail_kcl
echo tail_ma = $&tail
echo tail_error_pct = $&error
let source = @q.xef.xq_source.qnpn13g2[ic] * 1000
let source_n = @q.xef.xq_source_n.qnpn13g2[ic] * 1000
let error = 100 * (source - 0.7) / 0.7
let error_n = 100 * (source_n - 0.7) / 0.7
echo ef_tail_ma = $&source
echo ef_tail_ma = $&source_n
echo tail_error_pct = $&error
echo tail_error_pct = $&error_n

* swings
let swing_y = ($y_high - v(y)) * 1000
let swing_y_n = (v(y_n) - $y_n_low) * 1000
let balance = abs(swing_y - swing_y_n)
echo swing_y_mv = $&swing_y
echo swing_y_n_mv = $&swing_y_n
echo swing_mv = $&swing_y
echo swing_mv = $&swing_y_n
echo balance_mv = $&balance
echo buf_balance_mv = $&balance
let swing_ey = ($ey_high - v(ey)) * 1000
let swing_ey_n = (v(ey_n) - $ey_n_low) * 1000
let balance = abs(swing_ey - swing_ey_n)
echo ef_swing_y_mv = $&swing_ey
echo ef_swing_y_n_mv = $&swing_ey_n
echo swing_mv = $&swing_ey
echo swing_mv = $&swing_ey_n
echo balance_mv = $&balance
echo ef_balance_mv = $&balance
.endc
.end
