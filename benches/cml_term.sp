cml_term: differential resistance of cml_term_100 at DC and its common-mode impedance at 10 GHz
* Two copies: one driven differentially at DC, with its centre tap left to itself, and one with P and N
* driven together against VEE, so that only the centre tap's capacitor returns the current.
vcc vcc 0 {vdd}

* differential: 100 mV across P and N, at the common mode of an A-level pair
vp p_source 0 {vdd - 0.19 + 0.05}
vn n_source 0 {vdd - 0.19 - 0.05}
vprobe_p p_source p 0
vprobe_n n_source n 0
xdifferential p n ct vcc 0 cml_term_100

* common mode: one AC source on both pins
vcommon common 0 dc {vdd - 0.19} ac 1
vprobe_common_p common common_p 0
vprobe_common_n common common_n 0
xcommon common_p common_n common_ct vcc 0 cml_term_100

.control
set num_threads=1
op
let resistance_ohm = (v(p) - v(n)) / i(vprobe_p)
let half_p_ohm = (v(p) - v(ct)) / i(vprobe_p)
let half_n_ohm = (v(ct) - v(n)) / i(vprobe_p)
let return_ua = 1e6 * (i(vprobe_p) + i(vprobe_n))
echo resistance_ohm = $&resistance_ohm
echo half_p_ohm = $&half_p_ohm
echo half_n_ohm = $&half_n_ohm
echo return_ua = $&return_ua

ac lin 1 10g 10g
let common_mode_ohm = 1 / abs(i(vprobe_common_p) + i(vprobe_common_n))
let common_mode_deg = 180 / pi * cph(1 / (i(vprobe_common_p) + i(vprobe_common_n)))
echo common_mode_ohm = $&common_mode_ohm
echo common_mode_deg = $&common_mode_deg
.endc
.end
