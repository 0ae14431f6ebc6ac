Review case 2.1: a reference resistor from VCC, as the plan first read
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../netlist/cml_buf_1.spice
.param supply=3.0

* replica tail with a follower, fed from VCC through one rppd
.subckt naive_bias VB VCC VEE
Xr_ref VCC x VEE rppd w=2u l=7.5u
Xq_replica x VB degeneration VEE npn13G2 Nx=2
Xr_replica degeneration VEE VEE rppd w=2u l=2.05u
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

.control
set num_threads=1
op
let tail = @vtail[i] * 1000
let swing = (v(y) - v(y_n)) * 1000
echo naive tt 25 C, VCC 3.00 V: tail $&tail mA, swing $&swing mV
set temp = -40
alterparam supply = 2.85
reset
op
let tail = @vtail[i] * 1000
let swing = (v(y) - v(y_n)) * 1000
echo naive tt -40 C, VCC 2.85 V: tail $&tail mA, swing $&swing mV
set temp = 125
alterparam supply = 3.15
reset
op
let tail = @vtail[i] * 1000
let swing = (v(y) - v(y_n)) * 1000
echo naive tt 125 C, VCC 3.15 V: tail $&tail mA, swing $&swing mV
.endc
.end
