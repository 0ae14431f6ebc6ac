Cells
=====

Each cell is a module in ``edrix/cells/`` that holds its hdl21 netlist and its stick diagram. The figures below come from ``signoff run signoff/cml.toml`` on the netlists that signoff extracts from our layouts, and its spec table is in ``build/signoff/cml/spec/table.md`` after the run. The limits are those of the locked specification, ``signoff/cml.limits.toml``.

cml_buf_1
---------

The buffer is a single-level CML gate at x1 drive, 0.7 mA in one emitter. The switching pair q_a and q_a_n (npn13G2, Nx = 1) steers the tail current into one of two rppd loads, so Y follows A and Y_N follows A_N. An inverter is the same cell with its outputs swapped. The level diode q_level (diode-connected npn13G2, Nx = 1) sits between the pair's emitters and the tail, so the tail collector is two Vbe below VCC like every other tail in the library. The tail q_tail (Nx = 1) has its base on VB and the rppd degeneration r_tail, which drops about 450 mV. A tail's own Vbe mismatch (about 5 mV per sigma) then moves its current by about 5 mV / (450 mV + kT/q), 1.05 %.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
   * - A, A_N
     - input
     - A (VCC high, VCC − 380 mV low)
     - Metal2 at x = 2.16 µm and 11.76 µm
   * - Y, Y_N
     - output
     - A
     - Metal2 at x = 10.32 µm and 4.08 µm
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
     - Nx = 1
   * - r_load, r_load_n
     - rppd
     - w = 3 µm, l = 6.03 µm (about 545 Ω)
   * - q_level, q_tail
     - npn13G2
     - Nx = 1
   * - r_tail
     - rppd
     - w = 3 µm, l = 7.16 µm (about 640 Ω)

The loads and r_tail are 3 µm wide because their mismatch is part of the Io·RL budget. The cell is 21.12 µm wide (44 sites), with the switching pair on the upper tier, the level diode and the tail on the lower tier, the loads on the resistor tier and r_tail as a column beside the tail. The paths that carry the 0.7 mA tail current use 1.0 µm Metal2 trunks and four Via1 cuts at every bar and resistor head, which keeps them at half the specification's current limits (1 mA/µm on Metal2, 0.2 mA per Via1).

Current density
~~~~~~~~~~~~~~~

Gate delay follows the current per emitter, so we checked the choice of 0.7 mA on the extracted buffer. ``make density`` extracts cml_buf_1 and cml_bias with ``signoff extract`` and runs ``review/current_density.py``. It measures the delay of the third stage in a chain of six like buffers (50 % to 50 % of the swing, mean of both edges), the swing of a static buffer, and the swing rule's minimum 6kT/q + 6·Io·Rex with re, xre and vbic_re read from the kit's model files. Every tail hangs on VB from one extracted cml_bias. For 0.6 mA and 0.8 mA the script scales the loads and r_tail of the extracted 0.7 mA cell by 0.7/I, so the wiring capacitance is that of the 0.7 mA cell in all three rows.

.. list-table::
   :header-rows: 1

   * - Current per emitter (mA)
     - Corner
     - Delay (ps)
     - Swing (mV)
     - Tail current (mA)
     - Rule minimum (mV)
     - Margin (mV)
   * - 0.6
     - tt
     - 5.52
     - 385.5
     - 0.609
     - 257.1
     - 128.4
   * - 0.6
     - ss
     - 7.45
     - 386.8
     - 0.552
     - 321.7
     - 65.1
   * - 0.7
     - tt
     - 4.95
     - 380.0
     - 0.701
     - 274.3
     - 105.7
   * - 0.7
     - ss
     - 6.71
     - 380.1
     - 0.633
     - 341.0
     - 39.1
   * - 0.8
     - tt
     - 4.53
     - 375.0
     - 0.791
     - 291.4
     - 83.6
   * - 0.8
     - ss
     - 6.16
     - 374.0
     - 0.712
     - 360.3
     - 13.7

The rule minimum is computed at the nominal current. 0.7 mA leaves 39 mV over the rule at ss for mismatch, while 0.8 mA would leave only 14 mV, and 0.6 mA is 0.74 ps slower at ss. We keep 0.7 mA. The 7 ps buffer_delay row has 0.29 ps to spare at ss without wiring, which at about 0.4 ps per fF is less than 1 fF of routed wire, and the 4 ps stretch figure at tt is missed at every density. As a second method, a five-stage ring of the same cell reads 2.9 % faster than the chain at tt and 2.8 % at ss, because its swing does not settle fully.

cml_bias
--------

The bias cell makes VB for one row of at most 32 x1 tails. Its tail current must not follow VCC, so it is set by a bandgap-style loop and not by a resistor from VCC.

The core is a Widlar pair. q_core is diode-connected and fed from VB through r_core, and q_delta has its base on q_core's and r_delta in its emitters, so the current in q_delta is ΔVbe over r_delta and rises with temperature. r_ctat takes Vbe over its value from the sense node and falls with temperature. Their sum flows in r_sense, and its value is chosen so that the sum is flat. The amplifier q_amp has its base on the sense node and holds VB at one Vbe plus the flat drop across r_sense, about 500 mV at tt. VB minus a tail's Vbe is then about 450 mV, and the tail current is that flat voltage over an rppd, so Io·RL is a ratio of rppd values and stays near 380 mV at every corner.

One bias cell sets every tail of its row, so its own mismatch moves all of them together. The kit's npn13G2 mismatch does not shrink with Nx, so q_core, q_delta and q_amp are each built from four separate PCells, and the reference resistors are 2 µm wide. The core is four pairs side by side. Each q_core_i has its own r_core_i and its own node n1_i, and drives the base of q_delta_i alone. The four pairs are the same circuit as one pair of four times the size, but their ΔVbe errors average, and ``signoff extract`` keeps them as four devices. It merged the four parallel q_core into one npn13G2 of Nx = 4, as it still does for q_amp, and the sign-off benches then drew one mismatch sample where the layout has four (see Mismatch below).

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - q_core_1 to q_core_4
     - npn13G2
     - Nx = 1 each
   * - q_delta_1 to q_delta_4
     - npn13G2
     - Nx = 4 each
   * - q_amp_1 to q_amp_4
     - npn13G2
     - Nx = 1 each
   * - r_core_1 to r_core_4
     - rppd
     - w = 0.5 µm, l = 9.72 µm each
   * - r_sense, r_delta
     - rppd
     - w = 2 µm, l = 16.77 and 5.82 µm
   * - r_ctat_1, r_ctat_2
     - rppd in series
     - w = 2 µm, l = 15.33 µm each
   * - r_pullup
     - rppd
     - w = 2 µm, l = 7.46 µm (about 1 kΩ)
   * - r_supply_1 to r_supply_4
     - rppd in series
     - w = 0.5 µm, l = 14.45 µm each (about 30 kΩ)
   * - r_pulldown
     - rppd
     - w = 0.5 µm, l = 8.77 µm
   * - c_comp
     - cap_cmim
     - 11.55 µm by 11.55 µm (about 200 fF)
   * - q_amp_diode, q_follower, q_follower_diode
     - npn13G2
     - Nx = 1

q_amp pulls on the gate node, which r_pullup lifts from VCC, and the gate drives the follower q_follower whose emitter is VB. The follower's collector hangs from VCC through the diode q_follower_diode, so the follower never sees more than about 1.3 V. q_amp_diode does the same for q_amp. The current through r_pullup still moves with VCC and pulls q_amp's Vbe with it, so r_supply feeds a small VCC-proportional current into the sense node to cancel it. c_comp is a Miller capacitor from the gate to the sense node, across the amplifier. It makes the gate the loop's dominant pole, well below the follower's pole with 2 pF on VB.

The resistor columns stand on the left of the cell. The lower HBT tier holds q_core, q_amp and q_amp_diode, whose emitters reach the VEE rail directly, and the upper tier holds q_delta, q_follower_diode and q_follower. The nets between them run on Metal3 tracks between the tiers, and c_comp lies over the resistor columns. The upper tier's Nx = 4 emitters leave few columns free for Metal2, so n1_1 and n1_2 cross the upper tier (at q_delta_1's base column and beside q_core_2) to tracks above it, n1_3 uses the track between the tiers, and n1_4 runs on a track under the lower tier, clear of the VEE rail band. The bias strap is a Via2 on r_pulldown's VB trunk. The cell is 85.44 µm wide (178 sites), because of the parallel reference devices.

The bias benches load VB with 32 cml_buf_1, the most that one bias cell feeds, as separate instances. An ``m=31`` on one instance would multiply only its resistors, because the kit's npn13G2 subcircuit fixes m=1 on its transistor. The figures below come from ``signoff run signoff/cml.toml`` at this state, on the extracted cells, over −40 °C and 125 °C and VCC 2.85 V and 3.15 V (the load step also at 25 °C and 3.00 V).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - Tail current change when 31 more x1 tails join VB
     - within ±1 %
     - −0.07 % at worst
     - −0.14 % at worst
   * - Phase margin with 0.3 pF on VB
     - at least 45°
     - 92.9° at least
     - 93.1° at least
   * - Phase margin with 2 pF on VB
     - at least 45°
     - 84.5° at least
     - 85.0° at least
   * - VB settled within 1 % after a 1 µs VCC ramp from 0 V
     - 2 µs
     - 0.87 µs at worst
     - 0.89 µs at worst
   * - VB settled within 1 % after a 10 ns VCC ramp from 0 V
     - 1.01 µs
     - 10.2 ns at worst
     - 10.2 ns at worst
   * - Largest VB deviation after VCC steps between 2.85 V and 3.15 V
     - 20 mV
     - 5.0 mV at worst
     - 5.0 mV at worst
   * - Sigma over mean of Io·RL of one x1 buffer, 30 mismatch samples
     - 2.5 %
     - 2.03 %
     - 2.49 %

The last row is our own, in ``signoff/cml.toml``, and holds the plan's mismatch budget. The loop bench (``benches/cml_bias_loop.py``) finds the follower in the extracted netlist by its connections, breaks the loop at its emitter and measures the loop gain by Middlebrook's double injection, with 32 x1 tails on VB. The crossover lies between 181 MHz and 261 MHz with 2 pF on VB. As a second method, ``benches/cml_bias_loop.py --step`` steps 15 µA into VB and converts the overshoot into a margin with the second-order relations. On the run folders of the eight points, schematic and extracted, the overshoot stays below 0.1 %, which says only that the margin is 74° or more, in line with the AC figures. On the two-pole loop of the bench's tests the two methods give 45.06° and 45.02°.

VB is 1.311 V at tt, 25 °C and 3.00 V, the drop across r_sense (``reference_mv``) is 498 mV, and the cell draws 1.80 mA from VCC. The bias bench also prints the tail current and the swing Io·RL of one cml_buf_1 (``tail_ma`` and ``swing_mv``). At that point they are 0.701 mA and 380.0 mV. At ss the tail current is about 9 % lower, because the bias holds Io·RL and the loads are 9 % higher there, and the swing stays at 380 mV. The locked tail_current and swing rows judge every cell through the swing bench (see Electrical benches).

Mismatch
~~~~~~~~

The sigma row above is measured on the extracted netlists. Note that ``signoff extract`` merges parallel devices, so the four q_core and the four q_amp each become one npn13G2 with Nx = 4 in the extracted netlist, and the kit's mismatch model then draws one device where the layout has four. The extracted figures are therefore pessimistic. The schematic keeps the four instances, and the same 30 samples (``signoff sim signoff/cml.toml bias --samples 30``, with and without ``--schematic``) give:

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Io·RL mean
     - Io·RL sigma
     - Io·RL range
     - Tail current range
   * - extracted
     - tt
     - 381.0 mV
     - 2.03 %
     - 366.6 mV to 405.1 mV
     - 0.676 mA to 0.744 mA
   * - extracted
     - ss
     - 381.4 mV
     - 2.49 %
     - 364.2 mV to 410.5 mV
     - 0.607 mA to 0.681 mA
   * - schematic
     - tt
     - 380.1 mV
     - 1.50 %
     - 367.9 mV to 394.0 mV
     - 0.676 mA to 0.720 mA
   * - schematic
     - ss
     - 379.8 mV
     - 1.77 %
     - 364.8 mV to 395.5 mV
     - 0.605 mA to 0.652 mA

The first cml_bias gave a tail-current sigma of 3.8 %.

The start-up runs begin with every node at 0 V, so a reference with a second stable state at zero current would fail them. cml_bias has no such state, because r_pullup lifts the gate and the follower turns on as soon as VCC rises.

Every simulation runs with ``rshunt=1e12`` (1 TΩ from every node to ground, set in ``signoff/cml.toml``). Without it the operating point of 32 extracted buffers on one bias cell stalled at tt, 125 °C and 3.00 V after a NaN from the HBT self-heating in the first Newton step.

Electrical benches
------------------

Three more benches hold the electrical standard of every gate. Each runs on the extracted cells with VB from one cml_bias, and signoff runs each over the corners, the sweeps and the mismatch samples that its rows ask for.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures and rows
   * - swing (``benches/cml_swing.sp``)
     - cml_buf_1 at DC with A high and then A low. Its post script (``benches/cml_swing_post.py``) computes the swing rule 6kT/q + 6·Io·Rex with ``edrix/swing_rule.py``, which takes re, xre and vbic_re from the HBT model section that the run loaded, the run's temperature and the measured tail current.
     - swing_mv of Y and of Y_N, balance_mv, tail_ma and tail_error_pct against 0.7 mA, rule_mv and margin_mv, for the swing, swing_margin, swing_balance, tail_current and the three mismatch rows
   * - headroom (``benches/headroom.py``)
     - finds every npn13G2 of cml_buf_1 and cml_bias in the extracted netlist and takes its largest Vce and forward Vbc at DC in both input states and over a 5 GHz transient with real CML edges
     - vce_max_v and vbc_max_mv of every device, for hbt_vce, hbt_vce_stretch and forward_vbc, with a table per run in ``headroom.csv``
   * - delay (``benches/cml_buf_delay.sp``)
     - three cml_buf_1 shape the edge into the measured buffer, which drives one like load. Its post script prints the time-constant estimate of ``edrix/time_constant.py`` beside the simulated delay, and no row reads it.
     - buf_delay_ps for the rising and the falling output, for buffer_delay and its stretch row

Behind only two shaping buffers the rising and falling delays at ss still swap from stage to stage, so the bench uses three (see the deck's header). The planted fault ``load_lengthened`` makes one load of cml_buf_1 20 % longer in its source, and the swing bench then reads a balance of 72.7 mV at tt and 73.3 mV at ss (the faults check of ``signoff run signoff/cml.toml`` in CI at this state), so swing_balance fails as the plan expects.

Timing views
------------

``make lib`` characterises every cell on the netlists that ``signoff extract`` writes, at each corner of the specification, with one cml_bias on VB as in the sign-off fixture. ``python -m edrix.characterise`` runs one ngspice job per table point in a pool of workers (one per core by default), each worker in its own folder under ``build/characterise/`` and each ngspice run on one thread. It writes ``build/lib/edrix_cml_tt.lib`` and ``build/lib/edrix_cml_ss.lib``, and ``make update`` copies them to ``lib/``. ``python -m edrix.verilog`` then writes ``verilog/CELL.v`` from the committed typical Liberty, so the Verilog delays are always those of the committed tables.

The input is a straight ramp between the pin's two levels of ``signoff/cml.toml`` (VCC and VCC − 380 mV for an A-level pin), with its complement ramping the other way. Delays run from 50 % of the input's swing to 50 % of the output's own swing, and transitions from 20 % to 80 % of the output's swing. Both outputs of a pair carry the same load.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay and transition
     - 3 input transitions (3, 8 and 20 ps) by 3 loads (2, 8 and 20 fF on each output)
   * - Input capacitance
     - charge into the pin over each edge of the grid, less its base current before and after, divided by the swing, averaged over the grid
   * - VB capacitance
     - small-signal at 1 GHz, with VB held at the bias cell's voltage
   * - cell_leakage_power
     - VCC times the current of the cell's own VCC source in each input state, without the bias cell

The Verilog delays are the typical tables at the middle transition (8 ps) and a load of one A input. signoff's arcs check simulates the tables again and agrees within its 5 % or 2 ps. Its charge-over-swing figure for A is 4 % (tt) to 10 % (ss) below ours (7.83 fF against 7.48 fF to 7.52 fF at tt, 9.08 fF against 8.20 fF at ss, in the arcs check of ``signoff run signoff/cml.toml`` at this state), within the check's factor of 1.35. We integrate for 300 ps after the edge, so that the charge includes the base current's slow settling.

The cell's static power is its own VCC current, about the tail current, times VCC. signoff's arcs check counts every source of its deck, the bias cell of the fixture included, so its leakage items stand in ``signoff/pending`` with a ``tool:`` reason. ``tests/test_characterise.py`` holds our figure to VCC times the tail current of the bias bench instead.

We check the extraction once with a second extractor. ``make second-extraction`` extracts cml_buf_1 again with klayout-pex's 2.5D engine (in its own venv under ``build/pex/``, because it needs a newer protobuf than vlsir allows) and runs the delay bench on both netlists. klayout-pex's own LVS step reads our schematic as having no devices, so ``review/second_extraction.py`` compares the seven devices with those of signoff's extraction instead and stops if they differ. Its technology file leaves out 8 of the cell's 56 contacts.

.. list-table::
   :header-rows: 1

   * - Figure
     - signoff extract (Magic)
     - klayout-pex
   * - Wiring on Y, Y_N
     - 1.426 fF, 1.407 fF
     - 1.394 fF, 1.388 fF
   * - Wiring on A, common
     - 0.795 fF, 3.580 fF
     - 0.707 fF, 3.046 fF
   * - Delay at tt, rise and fall
     - 4.986 ps, 4.910 ps
     - 4.962 ps, 4.883 ps
   * - Delay at ss, rise and fall
     - 6.762 ps, 6.657 ps
     - 6.728 ps, 6.621 ps

The two agree within 0.5 % on every delay (``make second-extraction`` at this state).

