cml_swing: swing, balance and tail current of cml_buf_1, cml_ef_1 and cml_dff_1, with VB from cml_bias
* Every level is a DC level, read at the last point of a DC sweep, once with A and D high and once with
* both low, so no transient has to settle. The inputs hang from VCC, so the same sources give both levels
* by alter.
* vb_sense and vee_return carry the tail base and emitter currents, a second reading of the tail.
* cml_ef_1 follows the buffer's outputs, so its swing is that of a real A-level pair one Vbe down.
* gmin is 1e-9 S in place of ngspice's 1e-12 S. In ss mismatch samples at 125 C and 3.135 V the first
* Newton step met a NaN from cml_bias's self-heating, and gmin stepping, source stepping and the
* transient op failed in sample 1 with the default; with 1e-10 S sample 24 failed, and going straight
* to gmin stepping lost the operating point of the load_lengthened fault at ss.
.option gmin=1e-9
vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias
vb_sense vb vb_buffer 0
va a vcc 0
van a_n vcc -0.38
vee_return vee_buffer 0 0
xbuf a a_n y y_n vb_buffer vcc vee_buffer cml_buf_1
xef y y_n ey ey_n vb vcc 0 cml_ef_1

* The sweep raises CK from its low level to its high level in tenths of its swing. cml_dff_1's master
* follows D while CK is low and holds it once CK has crossed, and its slave then passes it to Q. Each
* point starts from the one before, so the master keeps the state that D gave it. An operating point
* with CK high, or a sweep in one step, may land in either state.
vd d vcc 0
vdn d_n vcc -0.38
vck ck vcc -1.22
vck_mid ck_mid vcc -2.06
eckn ck_n ck_mid vcc ck 1
xdff d d_n ck ck_n q q_n vb vcc 0 cml_dff_1

.control
set num_threads=1

* A and D high
dc vck -1.22 -0.84 0.038
let last = length(v(q)) - 1
let tail = @q.xbuf.xq_tail.qnpn13g2[ic] * 1000
let tail_kcl = (i(vee_return)[last] - i(vb_sense)[last]) * 1000
let error = 100 * (tail - 0.7) / 0.7
echo tail_high_ma = $&tail
echo tail_kcl_high_ma = $&tail_kcl
echo tail_ma = $&tail
echo tail_error_pct = $&error
let y_high = v(y)[last]
let y_n_low = v(y_n)[last]
set y_high = $&y_high
set y_n_low = $&y_n_low
let ey_high = v(ey)[last]
let ey_n_low = v(ey_n)[last]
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

let q_high = v(q)[last]
let q_n_low = v(q_n)[last]
set q_high = $&q_high
set q_n_low = $&q_n_low
let stored_high = v(xdff.stored)[last]
let stored_n_low = v(xdff.stored_n)[last]
set stored_high = $&stored_high
set stored_n_low = $&stored_n_low
let master = @q.xdff.xmaster_q_tail.qnpn13g2[ic] * 1000
let slave = @q.xdff.xslave_q_tail.qnpn13g2[ic] * 1000
let error = 100 * (master - 0.7) / 0.7
let error_n = 100 * (slave - 0.7) / 0.7
echo dff_tail_ma = $&master
echo dff_tail_ma = $&slave
echo tail_error_pct = $&error
echo tail_error_pct = $&error_n

* A and D low
alter va dc = -0.38
alter van dc = 0
alter vd dc = -0.38
alter vdn dc = 0
dc vck -1.22 -0.84 0.038
let last = length(v(q)) - 1
let tail = @q.xbuf.xq_tail.qnpn13g2[ic] * 1000
let tail_kcl = (i(vee_return)[last] - i(vb_sense)[last]) * 1000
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
let swing_y = ($y_high - v(y)[last]) * 1000
let swing_y_n = (v(y_n)[last] - $y_n_low) * 1000
let balance = abs(swing_y - swing_y_n)
echo swing_y_mv = $&swing_y
echo swing_y_n_mv = $&swing_y_n
echo swing_mv = $&swing_y
echo swing_mv = $&swing_y_n
echo balance_mv = $&balance
echo buf_balance_mv = $&balance
let swing_ey = ($ey_high - v(ey)[last]) * 1000
let swing_ey_n = (v(ey_n)[last] - $ey_n_low) * 1000
let balance = abs(swing_ey - swing_ey_n)
echo ef_swing_y_mv = $&swing_ey
echo ef_swing_y_n_mv = $&swing_ey_n
echo swing_mv = $&swing_ey
echo swing_mv = $&swing_ey_n
echo balance_mv = $&balance
echo ef_balance_mv = $&balance

* cml_dff_1
let master = @q.xdff.xmaster_q_tail.qnpn13g2[ic] * 1000
let slave = @q.xdff.xslave_q_tail.qnpn13g2[ic] * 1000
let error = 100 * (master - 0.7) / 0.7
let error_n = 100 * (slave - 0.7) / 0.7
echo dff_tail_ma = $&master
echo dff_tail_ma = $&slave
echo tail_error_pct = $&error
echo tail_error_pct = $&error_n
let swing_q = ($q_high - v(q)[last]) * 1000
let swing_q_n = (v(q_n)[last] - $q_n_low) * 1000
let balance = abs(swing_q - swing_q_n)
echo dff_swing_q_mv = $&swing_q
echo dff_swing_q_n_mv = $&swing_q_n
echo swing_mv = $&swing_q
echo swing_mv = $&swing_q_n
echo balance_mv = $&balance
echo dff_balance_mv = $&balance

* cml_dff_1's master, holding with CK high, drives the slave's data pair
let swing_stored = ($stored_high - v(xdff.stored)[last]) * 1000
let swing_stored_n = (v(xdff.stored_n)[last] - $stored_n_low) * 1000
echo master_swing_stored_mv = $&swing_stored
echo master_swing_stored_n_mv = $&swing_stored_n
echo master_swing_mv = $&swing_stored
echo master_swing_mv = $&swing_stored_n
.endc
.end
