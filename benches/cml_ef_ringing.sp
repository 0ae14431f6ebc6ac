cml_ef_ringing: overshoot of cml_ef_1 into one and into four clock pairs, as a share of its swing
* Each follower is driven by a cml_buf_1, whose 540 ohm load is the source resistance that makes the
* follower's output inductive. Two shaping buffers turn the source's ramp into a real CML edge.
* A clock pair is the lower tier of a series-gated latch: its collectors go to the emitters of an
* upper pair, here two diodes from VCC, which is where a conducting upper transistor holds them.
.subckt clock_pair ck ck_n vb vcc vee
xq_upper vcc vcc upper vee npn13G2 Nx=1
xq_upper_n vcc vcc upper_n vee npn13G2 Nx=1
xq_clock upper ck common vee npn13G2 Nx=1
xq_clock_n upper_n ck_n common vee npn13G2 Nx=1
xq_tail common vb degeneration vee npn13G2 Nx=1
xr_tail vee degeneration vee rppd w=3u l=7.16u
.ends clock_pair

vcc vcc 0 {vdd}
xbias vb vcc 0 cml_bias

* one rise at 100 ps and one fall at 500 ps
vin in 0 pulse({vdd - 0.38} {vdd} 100p 10p 10p 390p 1n)
vin_n in_n 0 pulse({vdd} {vdd - 0.38} 100p 10p 10p 390p 1n)

* one clock pair, its CK input through a current probe
xshape1_one in in_n s1_one s1_one_n vb vcc 0 cml_buf_1
xdrive_one s1_one s1_one_n a_one a_one_n vb vcc 0 cml_buf_1
xef_one a_one a_one_n one one_n vb vcc 0 cml_ef_1
vprobe one ck_one 0
xpair_one ck_one one_n vb vcc 0 clock_pair

* four clock pairs
xshape1_four in in_n s1_four s1_four_n vb vcc 0 cml_buf_1
xdrive_four s1_four s1_four_n a_four a_four_n vb vcc 0 cml_buf_1
xef_four a_four a_four_n four four_n vb vcc 0 cml_ef_1
xpair_four1 four four_n vb vcc 0 clock_pair
xpair_four2 four four_n vb vcc 0 clock_pair
xpair_four3 four four_n vb vcc 0 clock_pair
xpair_four4 four four_n vb vcc 0 clock_pair

.control
set num_threads=1
tran 0.05p 900p 0 0.05p

* settled levels: low before the rise, high 390 ps after it, low again 390 ps after the fall
meas tran one_low find v(one) at=100p
meas tran one_high find v(one) at=490p
meas tran one_low_end find v(one) at=890p
meas tran one_peak max v(one) from=100p to=490p
meas tran one_dip min v(one) from=500p to=890p
meas tran four_low find v(four) at=100p
meas tran four_high find v(four) at=490p
meas tran four_low_end find v(four) at=890p
meas tran four_peak max v(four) from=100p to=490p
meas tran four_dip min v(four) from=500p to=890p

let one_swing = one_high - one_low
let four_swing = four_high - four_low
let one_rise_pct = 100 * (one_peak - one_high) / one_swing
let one_fall_pct = 100 * (one_low_end - one_dip) / one_swing
let four_rise_pct = 100 * (four_peak - four_high) / four_swing
let four_fall_pct = 100 * (four_low_end - four_dip) / four_swing

* charge into one clock pair's CK input over the rise, less its base current before and after,
* with the baseline switched where the output crosses its middle
let ck_current = i(vprobe)
meas tran base_before find ck_current at=100p
meas tran base_after find ck_current at=490p
let one_middle = (one_low + one_high) / 2
meas tran middle_time when v(one)=$&one_middle rise=1
let charge = integ(ck_current)
meas tran charge_before find charge at=100p
meas tran charge_after find charge at=490p
let clock_pair_ff = 1e15 * ((charge_after - charge_before) - base_before * (middle_time - 100p) - base_after * (490p - middle_time)) / one_swing

let one_swing_mv = 1000 * one_swing
let four_swing_mv = 1000 * four_swing
let level_shift_mv = 1000 * (v(vcc)[0] - one_high)
echo overshoot_pct = $&one_rise_pct
echo overshoot_pct = $&one_fall_pct
echo overshoot_pct = $&four_rise_pct
echo overshoot_pct = $&four_fall_pct
echo one_rise_pct = $&one_rise_pct
echo one_fall_pct = $&one_fall_pct
echo four_rise_pct = $&four_rise_pct
echo four_fall_pct = $&four_fall_pct
echo one_swing_mv = $&one_swing_mv
echo four_swing_mv = $&four_swing_mv
echo level_shift_mv = $&level_shift_mv
echo clock_pair_ff = $&clock_pair_ff
.endc
.end
