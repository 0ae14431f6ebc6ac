cml_buf_1 delay into one like load, 50 % to 50 % of each node's own swing
* Three shaping buffers turn the source's straight ramp into a real CML edge at the DUT input.
* With xshape3 taken out of this deck, the ss run gives 7.41 ps rising and 6.51 ps falling,
* against 6.76 ps and 6.66 ps as it stands, so the third one is needed.
* The load buffer drives one more buffer, so the Miller charge on its input is the chain's.
vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias

* clean differential source, one rise at 100 ps and one fall at 300 ps
vin in 0 pulse({vdd - 0.38} {vdd} 100p 10p 10p 190p 1n)
vin_n in_n 0 pulse({vdd} {vdd - 0.38} 100p 10p 10p 190p 1n)

xshape1 in in_n s1 s1_n vb vcc 0 cml_buf_1
xshape2 s1 s1_n s2 s2_n vb vcc 0 cml_buf_1
xshape3 s2 s2_n a a_n vb vcc 0 cml_buf_1
xdut a a_n y y_n vb vcc 0 cml_buf_1
xload y y_n l l_n vb vcc 0 cml_buf_1
xload2 l l_n m m_n vb vcc 0 cml_buf_1

.control
set num_threads=1
tran 0.05p 500p 0 0.05p

* settled levels
* The DUT is still in its DC state at 100 ps, because the source moves only then and three
* buffers lie in front of it. The opposite state is read at 300 ps, 190 ps after the rise.
meas tran a_low find v(a) at=100p
meas tran a_high find v(a) at=300p
meas tran y_low find v(y) at=100p
meas tran y_high find v(y) at=300p
let a_mid = (a_low + a_high) / 2
let y_mid = (y_low + y_high) / 2
let y_20 = y_low + 0.2 * (y_high - y_low)
let y_80 = y_low + 0.8 * (y_high - y_low)

* both edges
meas tran rise_delay trig v(a) val=$&a_mid rise=1 targ v(y) val=$&y_mid rise=1
meas tran fall_delay trig v(a) val=$&a_mid fall=1 targ v(y) val=$&y_mid fall=1
meas tran rise_slew trig v(y) val=$&y_20 rise=1 targ v(y) val=$&y_80 rise=1
meas tran fall_slew trig v(y) val=$&y_80 fall=1 targ v(y) val=$&y_20 fall=1

let rise_ps = rise_delay * 1e12
let fall_ps = fall_delay * 1e12
let rise_slew_ps = rise_slew * 1e12
let fall_slew_ps = fall_slew * 1e12
let input_swing_mv = (a_high - a_low) * 1000
let output_swing_mv = (y_high - y_low) * 1000
echo buf_delay_ps = $&rise_ps
echo buf_delay_ps = $&fall_ps
echo rise_delay_ps = $&rise_ps
echo fall_delay_ps = $&fall_ps
echo rise_slew_ps = $&rise_slew_ps
echo fall_slew_ps = $&fall_slew_ps
echo input_swing_mv = $&input_swing_mv
echo output_swing_mv = $&output_swing_mv
.endc
.end
