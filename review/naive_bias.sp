Review case 2.1: a reference resistor from VCC, as the plan first read
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../netlist/cml_buf_1.spice
.param supply=3.3
.temp 25

* replica of the cml_buf_1 tail with a follower, fed from VCC through one rppd sized for 0.7 mA at 3.3 V
.subckt naive_bias VB VCC VEE
Xr_ref VCC x VEE rppd w=2u l=12.5u
Xq_replica x VB degeneration VEE npn13G2 Nx=1
Xr_replica degeneration VEE VEE rppd w=3u l=7.16u
Xq_diode VCC VCC follower VEE npn13G2 Nx=1
Xq_follower follower x VB VEE npn13G2 Nx=1
Xr_pulldown VB VEE VEE rppd w=500n l=8.77u
.ends naive_bias

vcc vcc 0 {supply}
xbias vb vcc 0 naive_bias
va a 0 {supply}
van a_n 0 {supply - 0.38}
vtail tail_return 0 0
xbuf a a_n y y_n vb vcc tail_return cml_buf_1

* reset reloads the circuit and its temperature, so the temperature is set after it
.control
set num_threads=1
op
let tail = @vtail[i] * 1000
let swing = (v(y) - v(y_n)) * 1000
echo naive tt 25 C, VCC 3.30 V: tail $&tail mA, swing $&swing mV
alterparam supply = 3.135
reset
option temp = -40
op
let tail = @vtail[i] * 1000
let swing = (v(y) - v(y_n)) * 1000
echo naive tt -40 C, VCC 3.135 V: tail $&tail mA, swing $&swing mV
alterparam supply = 3.465
reset
option temp = 125
op
let tail = @vtail[i] * 1000
let swing = (v(y) - v(y_n)) * 1000
echo naive tt 125 C, VCC 3.465 V: tail $&tail mA, swing $&swing mV
.endc
.end
