Cells
=====

Each cell is a module in ``edrix/cells/`` that holds its hdl21 netlist and its stick diagram. The figures below come from ``signoff run signoff/cml.toml`` on the netlists that signoff extracts from our layouts, and its spec table is in ``build/signoff/cml/spec/table.md`` after the run. The limits are those of the locked specification, ``signoff/cml.limits.toml``.

cml_buf_1
---------

The buffer is a single-level CML gate at x1 drive. The switching pair q_a and q_a_n (npn13G2, Nx = 2) steers the tail current into one of two rppd loads, so Y follows A and Y_N follows A_N. An inverter is the same cell with its outputs swapped. The level diode q_level (diode-connected npn13G2, Nx = 2) sits between the pair's emitters and the tail, so the tail collector is two Vbe below VCC like every other tail in the library. The tail q_tail (Nx = 2) has its base on VB and an rppd degeneration r_tail of about 300 Ω.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
   * - A, A_N
     - input
     - A (VCC high, VCC − 380 mV low)
     - Metal2 at x = 2.16 µm and 15.60 µm
   * - Y, Y_N
     - output
     - A
     - Metal2 at x = 12.72 µm and 4.56 µm
   * - VB
     - input
     - bias
     - Metal3 rail
   * - VCC, VEE
     - supply
     -
     - Metal1 and Metal2 rails

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - q_a, q_a_n
     - npn13G2
     - Nx = 2
   * - r_load, r_load_n
     - rppd
     - w = 2 µm, l = 2.67 µm (about 380 Ω)
   * - q_level, q_tail
     - npn13G2
     - Nx = 2
   * - r_tail
     - rppd
     - w = 2 µm, l = 2.05 µm (about 300 Ω)

The cell is 24.48 µm wide (51 sites). The paths that carry the 1 mA tail current use 1.4 µm Metal2 trunks and at least five Via1 cuts at every bar and resistor head, which keeps them at half the specification's current limits (1 mA/µm on Metal2, 0.2 mA per Via1).

cml_bias
--------

The bias cell makes VB for one row. Its tail current must not follow VCC, so it is set by a bandgap-style loop and not by a resistor from VCC.

The core is a Widlar pair. q_core is diode-connected and fed from VB through r_core, and q_delta (Nx = 2) shares its base and has r_delta in its emitter, so the current in q_delta is ΔVbe over r_delta and rises with temperature. r_ctat takes Vbe over its value from the same node and falls with temperature. Their sum flows in r_sense, and its value is chosen so that the sum is flat. The amplifier q_amp has its base on that node and holds VB at one Vbe plus the flat drop across r_sense. Because q_amp runs at the tails' current density, VB minus a tail's Vbe is that flat drop, and the tail current is a flat voltage over an rppd.

q_amp pulls on the gate node, which r_pullup lifts from VCC, and the gate drives the follower q_follower whose emitter is VB. The follower's collector hangs from VCC through the diode q_follower_diode, so the follower never sees more than about 1.3 V. q_amp_diode does the same for q_amp. The current through r_pullup still moves with VCC and pulls q_amp's Vbe with it, so r_supply (about 51 kΩ in six folded segments) feeds a small VCC-proportional current into the sense node to cancel it. c_comp (cap_cmim, 19.5 µm by 20 µm, about 0.6 pF) on the gate sets the loop's dominant pole.

Every rppd but r_pullup is 0.5 µm wide so that the long ones fold into few columns. The capacitor lies over the resistor columns, its bottom plate tied to VEE on the rail band and its top plate brought down to the gate through a TopVia1 island. The cell is 43.2 µm wide (90 sites).

The bias benches feed four rows of the locked specification (``signoff/cml.limits.toml``). Their figures come from ``signoff run signoff/cml.toml`` at this state.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - Tail current change when 31 more x1 tails join VB
     - within ±1 %
     - −0.17 % at worst
     - −0.28 % at worst
   * - VB settled within 1 % after a 1 µs VCC ramp from 0 V
     - 2 µs
     - 0.87 µs at worst
     - 0.89 µs at worst
   * - VB settled within 1 % after a 10 ns VCC ramp from 0 V
     - 1.01 µs
     - 10.1 ns at worst
     - 10.0 ns at worst
   * - Largest VB deviation after VCC steps between 2.85 V and 3.15 V
     - 20 mV
     - 5.0 mV at worst
     - 7.1 mV at worst

The bias bench also prints the tail current that cml_bias sets in one cml_buf_1 (``tail_ma``). Over −40 °C to 125 °C and VCC 2.85 V to 3.15 V it is 0.991 mA to 1.005 mA at tt and 0.923 mA to 0.941 mA at ss, read from the bench's logs in the same run. No row reads this figure. The locked tail_current row judges every cell's tail against its design value through the swing bench, which comes with the characterisation.

VB is 1.146 V at tt, 25 °C and 3.00 V, 1.06 V hot and 1.20 V cold, and the cell draws 0.84 mA to 1.17 mA from VCC over the same sweep. The drop across r_sense (``reference_mv`` in the bias bench) is 301 mV there. It falls by about 11 mV from 2.85 V to 3.15 V, because r_supply lifts the sense node to offset the rise of q_amp's Vbe, and the tail current moves by less than 0.8 % over the same step. The ss corner's tail current is about 7 % low because the degeneration rppd (2 µm wide) and the sense rppd (0.5 µm wide) do not move exactly together at wcs. We expect the swing Io·RL to stay on target there, because the loads move with the degeneration, but no bench measures the swing yet.

The start-up runs begin with every node at 0 V, so a reference with a second stable state at zero current would fail them. cml_bias has no such state, because r_pullup lifts the gate and the follower turns on as soon as VCC rises.
