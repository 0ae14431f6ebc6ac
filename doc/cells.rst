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

The loads and r_tail are 3 µm wide because their mismatch is part of the Io·RL budget. The cell is 21.12 µm wide (44 sites), with the switching pair on the upper tier, the level diode and the tail on the lower tier, the loads on the resistor tier and r_tail as a column beside the tail. The paths that carry the 0.7 mA tail current use 1.0 µm Metal2 trunks with at least four Via1 cuts, and each collector bar and resistor head reaches its trunk through as much Metal1 as its share of the current needs, so that every piece stays within half the kit's current limits (see Wiring current).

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
     - 5.50
     - 384.1
     - 0.607
     - 257.1
     - 126.9
   * - 0.6
     - ss
     - 7.41
     - 391.3
     - 0.559
     - 321.7
     - 69.7
   * - 0.7
     - tt
     - 4.94
     - 378.8
     - 0.699
     - 274.3
     - 104.5
   * - 0.7
     - ss
     - 6.68
     - 384.7
     - 0.641
     - 341.0
     - 43.7
   * - 0.8
     - tt
     - 4.51
     - 373.9
     - 0.788
     - 291.4
     - 82.5
   * - 0.8
     - ss
     - 6.13
     - 378.7
     - 0.721
     - 360.3
     - 18.4

The figures come from ``make density`` at 3.3 V (tt) and 3.135 V (ss). The rule minimum is computed at the nominal current. 0.7 mA leaves 44 mV over the rule at ss for mismatch, while 0.8 mA would leave only 18 mV, and 0.6 mA is 0.73 ps slower at ss. We keep 0.7 mA. The 7 ps buffer_delay row has 0.28 ps to spare at ss without wiring in the delay bench (6.72 ps), which at about 0.4 ps per fF is less than 1 fF of routed wire, and the 4 ps stretch figure at tt is missed at every density. As a second method, a five-stage ring of the same cell reads 3.0 % faster than the chain at tt and 2.9 % at ss, because its swing does not settle fully.

cml_ef_1
--------

The level shifter takes an A-level pair and gives it back one Vbe lower, at B level, for the lower-tier inputs (a latch's clock, the AND's B). Each side is an emitter follower, q_follower (npn13G2, Nx = 1) with its collector on VCC, pulled down by a source q_source on VB through the level resistor r_level. The source is a tail like every other in the library, with the 450 mV degeneration r_source, so it carries 0.7 mA and Io tracks the loads' rppd as the bias intends. The follower runs at the library's 0.7 mA per emitter.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
   * - A, A_N
     - input
     - A (VCC high, VCC − 380 mV low)
     - Metal2 at x = 2.16 µm and 13.20 µm
   * - Y, Y_N
     - output
     - B (VCC − Vbe high, one swing lower low)
     - Metal2 at x = 6.00 µm and 17.04 µm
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
   * - q_follower, q_follower_n
     - npn13G2
     - Nx = 1
   * - r_level, r_level_n
     - rppd
     - w = 1.3 µm, l = 5.5 µm (about 1150 Ω, 0.80 V at 0.7 mA)
   * - q_source, q_source_n
     - npn13G2
     - Nx = 1
   * - r_source, r_source_n
     - rppd
     - w = 3 µm, l = 7.16 µm (about 640 Ω), as r_tail of cml_buf_1
   * - c_damp
     - cap_cmim
     - 1.15 µm by 1.15 µm (about 2.2 fF), from A to A_N

A source straight under the follower would see about 2.3 V of Vce at 3.465 V when hot, and a diode in its place would forward-bias the source's collector when cold, because a diode's drop grows just as the follower's output falls (DR-25). The level resistor drops a fixed share of the degeneration's 450 mV, 0.80 V, so the source's Vce stays under 1.6 V when hot and its forward Vbc under 420 mV when cold (figures below). r_level is 1.3 µm wide to carry 0.7 mA at half the kit's 1.2 mA/µm for rppd (SG13G2 Process Specification, section 2.8), and 5.5 µm long so that its upper head stays clear of the VCC rail with four Via1 cuts.

c_damp is there for the cell that drives the follower. When an x1 buffer switches, the transistor that turns on also recharges the pair's common node and the tail node under the level diode, so its current overshoots and the output that falls dips below its settled low level. The conducting switch has its base at VCC, so the dip adds to its forward Vbc. The input of a like buffer, about 8 fF, keeps the dip small (the headroom bench's xdrive, on ideal 20 ps edges into a buffer, reaches 385.7 mV), but the follower's own input is 2.38 fF at tt (the Liberty of e87460f), and a cml_buf_1 on the same edges at 10 GHz that drove only the clock follower passed the forward Vbc limit (case 5.4 of the design review). c_damp across the inputs counts twice for a differential edge, so the inputs now load their driver as a buffer does (8.1 fF at tt in the Liberty), and the same buffer reaches 388.4 mV at most over the sweep (both headroom figures from ``signoff run signoff/cml.toml`` at this state). The cost is the driver's delay: a cml_buf_1 into one cml_ef_1 takes 5.13 ps at tt and 6.52 ps at ss by the Liberty tables of ``make lib`` at the middle transition, against 3.80 ps and 4.95 ps by those of e87460f, without c_damp, about what it takes into a like buffer.

The output's high level is VCC less the follower's Vbe at 0.7 mA, 859.0 mV at tt and 786.7 mV at ss (the ringing bench's level_shift_mv in ``signoff run signoff/cml.toml`` at this state), so ``signoff/cml.toml`` states Y and Y_N as "highest 0" at VCC − 1.1 V and "lowest 1" at VCC − 0.95 V. ``tests/test_ef_term_benches.py`` checks the shift against the kit's model: a lone npn13G2 with its collector and base on VCC, drawn at the follower's own emitter current, gives the same Vbe within 0.5 mV at tt.

Each half is a column 23 sites wide: the follower on the upper tier with its collector strapped straight up to VCC on Metal1, the source under it on the lower tier with its base on the VB rail, r_level on the resistor tier beside the strap, and r_source as a column beside the source. The second half repeats the first 11.04 µm to the right, and the cell is 22.56 µm wide (47 sites). c_damp lies on Metal5 and TopMetal1 midway between the halves, and each input reaches it through a via stack on its pin trunk. Every path of the 0.7 mA uses a Metal2 trunk of 0.8 µm or more with four or more Via1 cuts. The level net runs from r_level's upper head down to the source's collector on three trunks joined by two Metal3 tracks, round the follower's emitter, and its trunks cover all but 0.2 µm of the collector bar and of the head, because a bar or head is only 0.24 µm or 0.3 µm of Metal1 and a current along it would pass the halved 0.5 mA/µm. The source's trunk takes its cuts on Metal1 grown 0.07 µm above the collector bar, so that it ends 0.25 µm above the source's emitter Metal2, which is 1.85 µm wide; the two run side by side over 1.6 µm, and M2.e asks 0.24 µm there (the GDS of ``make views`` at this state).

An emitter follower has an inductive output, about RL/(2π fT) with the driving gate's load RL, and a clock pair is a capacitive load (High Speed Mixed Signal IC Design, Notes set 5, "Driving Interconnects: EF associated with gate outputs"), so the output rings. The ringing bench (``benches/cml_ef_ringing.sp``) drives one cml_ef_1 into one clock pair and one into four from a cml_buf_1 each. A clock pair there is the lower tier of a series-gated latch, two npn13G2 on a VB tail, with their collectors on two diodes from VCC where a conducting upper pair would hold them. It prints the overshoot past the settled level on each edge as a share of the swing (overshoot_pct, four values for the ef_overshoot row), the level shift, and the input charge of one clock pair over its swing (clock_pair_ff). The Liberty index of cml_ef_1 takes 7 fF for one clock pair from that figure.

The clock pairs of the bench are schematic devices without wiring of their own, which signoff notes for this deck. The figures below come from ``signoff run signoff/cml.toml`` at this state, on the extracted cells (the headroom figures over −40 °C and 125 °C at 3.135 V and 3.465 V, with the follower behind the headroom bench's buffer and into four clock pairs).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Row
   * - Overshoot into one clock pair, rising and falling edge (%)
     - 0.04 and 1.97
     - 0.05 and 2.17
     - ef_overshoot, at most 15
   * - Overshoot into four clock pairs, rising and falling edge (%)
     - 0.11 and 2.77
     - 0.15 and 2.68
     - ef_overshoot, at most 15
   * - Level shift, VCC to the settled high output (mV)
     - 859.0
     - 786.7
     -
   * - Input charge of one clock pair over its swing (fF)
     - 6.77
     - 7.73
     -
   * - Swing of Y and Y_N behind a cml_buf_1 (mV)
     - 376.1
     - 382.2
     - swing, at most 420
   * - Source current (mA)
     - 0.695 to 0.698
     - 0.635 to 0.638
     - tail_current, within 15 % of 0.7 mA

Over the sweep the sources of the bench's two followers reach 1.455 V of Vce at most (q_source_n at tt, 125 °C, 3.465 V, against 1.6 V) and 336.4 mV of forward Vbc (q_source at ss, −40 °C, 3.135 V, against 420 mV), and the followers 1.299 V and 25.0 mV. The sources miss the 1.4 V stretch figure, as the buffers' tails do. The swing margin of the follower's outputs is taken against the rule of the x1 clock pair they drive (Nx = 1, at the follower's larger source current), 53.2 mV at least over the sweep and 33.4 mV in the 30 mismatch samples (ss, sample 10), the least of any cell.

Without c_damp the falling edge overshot by 9.4 % at tt into one pair and into four alike, because the driving cml_buf_1's output dipped below its low level and the follower passed the dip on, and the rising edge by 4.5 % into four pairs, the follower's own ringing (``signoff sim signoff/cml.toml ringing`` on the cell without c_damp). c_damp takes the driver's dip away, and it also lowers the impedance at the follower's base, so the rising edge rings less as well.

cml_dff_1
---------

The flip-flop is two series-gated CML latches at x1 drive, 0.7 mA each. In each latch a data pair (q_data, q_data_n) and a cross-coupled hold pair (q_hold, q_hold_n) share the latch's two rppd loads and sit on a clock pair (q_sample, q_keep), which sits on a tail q_tail like every other in the library. The master follows D while CK is low and holds while CK is high, and the slave follows the master's outputs (stored and stored_n) while CK is high, so Q takes D at the rising edge of CK. D is at A level and drives the upper tier, CK is at B level from a cml_ef_1 and drives the lower tier, and the stack puts the tail at VCC − 2Vbe without a level diode. Every switching transistor is an npn13G2 with Nx = 1 at 0.7 mA, the library's density. The slave's loads and both latches' degeneration are those of cml_buf_1, and the master's loads are 505 Ω (see below).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
   * - D, D_N
     - input
     - A
     - Metal2 at x = 2.16 µm and 11.28 µm
   * - CK, CK_N
     - input
     - B (VCC − Vbe high, 380 mV below it low)
     - Metal2 at x = 13.68 µm and 1.68 µm
   * - Q, Q_N
     - output
     - A
     - Metal2 at x = 37.2 µm and 30.96 µm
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

   * - Devices in each latch
     - Kit device
     - Size
   * - q_data, q_data_n, q_hold, q_hold_n, q_sample, q_keep, q_tail
     - npn13G2
     - Nx = 1
   * - r_load, r_load_n of the slave
     - rppd
     - w = 3 µm, l = 6.03 µm (about 545 Ω)
   * - r_load, r_load_n of the master
     - rppd
     - w = 3 µm, l = 5.57 µm (about 505 Ω)
   * - r_tail, r_tail_2 in series
     - rppd
     - w = 3 µm, l = 3.44 µm each (about 640 Ω together, as cml_buf_1's r_tail)
   * - c_neutral, c_neutral_n
     - cap_cmim
     - 1.15 µm by 1.15 µm (about 2.2 fF)
   * - c_input, c_input_n, once in the cell, from D and D_N to VCC
     - cap_cmim
     - 2.0 µm by 2.0 µm (about 6.2 fF)

While a latch holds, its data pair carries no current, and a D edge couples through the off data transistor's Cbc into its collector. In the plan's study this lifted Q 30 mV to 60 mV above VCC and took the hold pair past 420 mV of forward Vbc (DR-20). Each data collector therefore also has c_neutral from the opposite data input: c_neutral from D_N to the collector of q_data, c_neutral_n from D to that of q_data_n. The smallest MIM the kit allows, 1.3 µm², gives about 2.2 fF against the 1.8 fF to 2.1 fF of an Nx = 1 npn13G2's Cbc (an AC run of a lone device from 0.4 V of reverse to 0.4 V of forward bias, at tt, in a deck kept outside the repository), so the two couplings cancel within about a tenth. In a schematic study kept outside the repository (a cml_dff_1 with D from a cml_buf_1 and CK from a cml_buf_1 and a cml_ef_1, CK at 10 GHz), they brought the hold pair from 427 mV to 434 mV down to 399 mV to 407 mV at tt and at ss over −40 °C and 125 °C. The data pairs stay over the limit (case 5.1 of the design review).

c_input and c_input_n are there for the buffer that drives D. When CK falls, the master's data pair turns on and draws its base charge from D and D_N together, so the low level of that buffer dips, by about 35 mV at tt, 25 °C and 3.135 V with 2 pF on VB. The buffer's conducting switch has its base near VCC, up to 14 mV above it just before the buffer's own input falls, so the dip adds to its forward Vbc. With VB loaded as in the bias benches it reached 422.3 mV at tt, 25 °C and 423.7 mV at ss, −40 °C, both at 3.135 V (case 5.5 of the design review; the headroom deck of this state on the cells of c7339ff, through ``signoff sim signoff/cml.toml headroom`` at tt and a hand run of the same deck at ss kept outside the repository, which also gave the dip and the 14 mV). The capacitors supply part of the charge at the pins, and the buffer now reaches 417.5 mV at most (figures below). The cost is the input: D is 17.8 fF at tt in the Liberty, against 9.8 fF without the capacitors, clock-to-Q into one D input is 19.6 ps at tt and 25.9 ps at ss, against 16.5 ps and 22.6 ps, and the flip-flop toggles with Q_N on D up to 26.6 GHz at tt and 20.3 GHz at ss, against 30.2 GHz and 22.1 GHz (``make datasheet`` at this state and at c7339ff). The divider has its own latch pair (DR-36), so this does not reach the divider_rate row.

The devices stand in four columns per latch at a pitch of 6.24 µm (13 Metal2 tracks), so that every column's centre lies on a Metal2 track, as in cml_bias: the data pair and the hold pair on the upper tier, the clock pair and the tail under the data pair on the lower tier, and the two degeneration segments side by side under the hold pair, 0.42 µm apart for the SalBlock rule. The buffer's 7.16 µm r_tail would reach the upper tier, so the latch folds it in two segments joined at their upper heads. The loads stand on the resistor tier over the data pair, and the capacitors on Metal5 and TopMetal1 over the loads and the hold pair. c_input lies right of the D trunk, which reaches it through a via stack, and c_input_n left of the D_N trunk, on the TopMetal1 tab that D_N shares with c_neutral. The lower plate of each runs up on Metal5 to a via stack on the VCC rail. The slave repeats the master 27.36 µm to the right, and the cell is 54.72 µm wide (114 sites). Every collector, emitter and resistor head that carries the tail current has a 1.0 µm Metal2 trunk over it or beside it with at least four Via1 cuts, and the trunks join on 0.8 µm Metal3 tracks with four Via2 cuts. Each bar and head reaches its trunk through Metal1 sized for its share of the current, and the two degeneration segments meet through 1.5 µm of Metal1 over their upper heads (see Wiring current). The master's outputs reach the slave's data pair on two Metal3 tracks above the slave's own. The layout passes the kit's DRC deck, abutment with every earlier cell in every flip, LVS, the LEF and original checks of ``signoff run signoff/cml.toml``.

The figures come from ``signoff run signoff/cml.toml`` at this state, on the extracted cells. The swing bench reads Q and Q_N at DC with CK high, once with D high and once with D low, at the end of a DC sweep of CK from low to high that keeps the state that D set in the master. The headroom bench drives D through three cml_buf_1 in series from ideal 10 ps edges, one every 151 ps, and CK at 10 GHz from a cml_buf_1 and a cml_ef_1, and Q drives a cml_buf_1. VB carries 32 x1 tails, with 0.3 pF and then with 2 pF, as in the bias benches. Its window holds 100 of D's edges, so that each direction of D meets every phase against the clock on a 2 ps grid (DR-37 of the design review).

.. list-table::
   :header-rows: 1

   * - Figure
     - Over the sweep
     - In 30 mismatch samples
     - Limit
   * - Swing of Q and Q_N
     - 372.0 mV to 386.2 mV
     - 362.5 mV to 403.2 mV
     - ≤ 420 mV
   * - Swing over 6kT/q + 6·Io·Rex
     - 55.8 mV at least (ss)
     - 39.5 mV at least (ss, sample 3)
     - ≥ 0 mV
   * - Swing difference, Q against Q_N
     - 0.007 mV at most
     - 3.9 mV at most
     - ≤ 10 mV
   * - Swing of the master's outputs over the slave's rule
     - 24.3 mV at least (ss, 125 °C, 3.135 V)
     - 14.1 mV at least (ss, sample 23)
     - ≥ 0 mV
   * - Tail current of each latch
     - 0.636 mA to 0.702 mA
     - 0.608 mA to 0.726 mA
     - 0.595 mA to 0.805 mA
   * - Largest Vce
     - 1.4845 V (master_q_tail at tt, 125 °C, 3.465 V)
     -
     - ≤ 1.6 V
   * - Forward Vbc of the master's data pair
     - 409.6 mV (q_data_n at ss, 125 °C, 3.465 V)
     -
     - ≤ 420 mV
   * - Forward Vbc of the master's hold pair
     - 372.7 mV (ss, 125 °C, 3.465 V)
     -
     - ≤ 420 mV
   * - Forward Vbc of the slave's data and hold pairs
     - 411.3 mV and 412.4 mV (ss, 125 °C, 3.465 V)
     -
     - ≤ 420 mV
   * - Forward Vbc of the tails
     - 265.9 mV (ss, −40 °C, 3.135 V)
     -
     - ≤ 420 mV
   * - Forward Vbc of the cml_buf_1 that drives D
     - 416.7 mV (xfdrive.Xq_a_n at ss, 125 °C, 3.465 V) and 417.5 mV at 25 °C (ss, 3.135 V)
     -
     - ≤ 420 mV

The data pairs have the cell's largest forward Vbc. The master's peaks when a D edge arrives shortly after CK rises, which is where the Q of a preceding flip-flop puts it: the hold pair turns on and pulls both outputs down through its Cbe, and the driving buffer lifts D_N above VCC as it begins to fall (case 5.1 of the design review). The static part is the master's own swing, so the master's loads are 505 Ω, where 545 Ω gave 438.0 mV in case 5.1. The master's outputs drive only the slave's data pair, and our two master_swing_margin rows hold their swing above that pair's rule over the sweep and in every mismatch sample. The tails miss the 1.4 V stretch figure, as the buffer's does.

cml_term_100
------------

The termination ends a 100 Ω differential line: r_p from P and r_n from N to the centre tap CT, each 50 Ω of rppd, and c_tap, 1.2 pF of cap_cmim, from CT to VEE. Driven differentially, CT is a virtual ground, so a missing or cut capacitor would not show in the differential resistance, and its own row holds the impedance that P and N see together at 10 GHz (DR-16).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Layer
   * - P, N
     - inout
     - analog
     - Metal2 at x = 6.00 µm and 17.04 µm, 9.6 µm wide
   * - CT
     - inout
     - analog
     - Metal2 at x = 11.76 µm
   * - VCC, VEE
     - supply
     -
     - Metal1 and Metal2 rails

.. list-table::
   :header-rows: 1

   * - Device
     - Kit device
     - Size
   * - r_p, r_n
     - rppd
     - w = 10 µm, l = 1.655 µm: 260 Ω/sq over 0.165 squares plus two 3.5 Ω heads, 50.0 Ω at tt
   * - c_tap
     - cap_cmim
     - w = 40 µm, l = 20 µm, 1.205 pF at tt

The halves are short and wide so that their heads are a small share of their value, and P and N carry 4 mA, the current of a 400 mV differential amplitude, on 9.6 µm trunks that cover the heads with one row of 23 Via1 cuts. The same current crosses from one half's upper head to the other's through 8.4 µm of Metal1. With both halves in parallel, 25 Ω at tt and 27.3 Ω when hot at ss (half of each half's figure below), the capacitor's reactance must stay under about 22 Ω at 10 GHz for the 35 Ω row, which needs 0.72 pF. The kit's wcs capacitor is 10 % larger and its bcs capacitor, which the demonstrator's ff corner uses, 10 % smaller, so 1.2 pF leaves room for that corner and for the plates' wiring. The capacitor lies over both resistors on Metal5 and TopMetal1, its Metal5 plate on VEE through eight Metal2-to-Metal5 stacks from the VEE rail, and CT reaches its TopMetal1 plate through a Metal3 track and a stack beside it. The cell is 45.12 µm wide (94 sites). It has no VB port, so it draws no VB rail, and a row that holds it puts it at the row's end, where the line arrives.

The termination bench (``benches/cml_term.sp``) drives one copy with 100 mV across P and N at DC, CT left to itself, and a second with P and N tied to one AC source against VEE. ``tests/test_ef_term_benches.py`` compares its schematic readings at tt with sheet resistance times squares plus heads (50.00 Ω a side from the kit's rsh_rppd, weff and rzspec) and with \|R/2 + 55 mΩ + 1/(jωC)\| = 28.33 Ω at 10 GHz from the kit's cap_carea and perimeter term. The copy without c_tap reads 100 Ω at DC and more than 1 kΩ at 10 GHz.

The figures come from ``signoff run signoff/cml.toml`` at this state, on the extracted cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Row
   * - Differential resistance at DC (Ω)
     - 99.96
     - 109.19
     - termination, 85 to 115
   * - P to CT and CT to N (Ω)
     - 49.98 and 49.98
     - 54.59 and 54.59
     -
   * - Common-mode impedance at 10 GHz (Ω)
     - 28.02 (−28.3°)
     - 29.61 (−24.3°)
     - termination_common_mode, at most 35

At ss the resistors are 9 % higher in sheet resistance and 1.7 % higher again at 125 °C, which brings the differential figure to within 6 Ω of the row's 115 Ω. The resistive part then dominates the common-mode figure, and a larger capacitor would buy little.

The termination has no HBT or MOS and no switching pair, so the headroom bench, the swing rule and the balance row have nothing in it to judge; the bench's half_p_ohm and half_n_ohm give the balance of its two halves.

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

The resistor columns stand on the left of the cell. The lower HBT tier holds q_core, q_amp and q_amp_diode, whose emitters reach the VEE rail directly, and the upper tier holds q_delta, q_follower_diode and q_follower. The nets between them run on Metal3 tracks between the tiers, and c_comp lies over the resistor columns. The upper tier's Nx = 4 emitters leave few columns free for Metal2, so n1_1 and n1_2 cross the upper tier (at q_delta_1's base column and beside q_core_2) to tracks above it, n1_3 uses the track between the tiers, and n1_4 runs on a track under the lower tier, clear of the VEE rail band. The bias strap is a Via2 on r_pulldown's VB trunk. The wires are sized for the currents of the wiring check: r_pullup and q_amp_diode carry up to 1.43 mA on 1.6 µm trunks with eight cuts and the 1.5 µm gate bus, the follower 0.96 mA on a 1.2 µm trunk and the 1.0 µm VB bus, each q_amp 0.36 mA, and r_pullup's and q_follower_diode's straps to VCC are 3.0 µm and 2.2 µm wide. To make room, the gate bus lies under the VB bus, the n1_1, n1_2 and e2 tracks moved up, and q_delta_4 takes its base at the far end of its bar. The cell is 85.44 µm wide (178 sites), because of the parallel reference devices.

The bias benches load VB with 32 x1 tails, the most that one bias cell feeds: one measured cml_buf_1 and 31 load tails. The loads' inputs are static, so all that cml_bias sees of each is the same base current and the same VB capacitance. The benches therefore place one extracted load buffer and copy its VB current 30 more times with a current-controlled source (``fload``, or ``ftail`` in the loop bench), which is exact for identical buffers. On one core a run of the step bench at tt and 25 °C took about 50 s with 31 instances and about 10 s with the copy (hand runs kept outside the repository). An ``m=31`` on one instance would not do, because it would multiply only the buffer's resistors: the kit's npn13G2 subcircuit fixes m=1 on its transistor. In a mismatch sample the copies repeat one buffer's draw, which matters only to the load step, and no row samples it. ``tests/test_bias_load.py`` runs the four benches again at tt with 31 instances, as a second simulation, and compares VB with every tail on the rail, the load step, the phase margin with 2 pF, both start-up times and the supply-step figure. In the test's run in the CI of this state they agree to every printed digit, against bounds of 10 µV, 1 %, 0.05°, 0.02 %, 0.1 % and 0.05 %. With the copy's gain at 0, one load tail in place of 31, every figure moves past its bound, and the test fails on each (by 0.11 mV, 97 %, 0.45°, 0.08 %, 0.48 % and 0.41 % in hand runs of the same decks at tt, kept outside the repository). The figures below come from ``signoff run signoff/cml.toml`` at this state, on the extracted cells, over −40 °C and 125 °C and VCC 3.135 V and 3.465 V (the load step also at 25 °C and 3.30 V).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
   * - Tail current change when 31 more x1 tails join VB
     - within ±1 %
     - −0.06 % at worst
     - −0.12 % at worst
   * - Phase margin with 0.3 pF on VB
     - at least 45°
     - 92.4° at least
     - 92.5° at least
   * - Phase margin with 2 pF on VB
     - at least 45°
     - 83.8° at least
     - 84.4° at least
   * - VB settled within 1 % after a 1 µs VCC ramp from 0 V
     - 2 µs
     - 0.85 µs at worst
     - 0.83 µs at worst
   * - VB settled within 1 % after a 10 ns VCC ramp from 0 V
     - 1.01 µs
     - 10.5 ns at worst
     - 10.5 ns at worst
   * - Largest VB deviation after VCC steps in 10 ns between 3.135 V and 3.465 V
     - 20 mV
     - 10.2 mV at worst (−40 °C)
     - 8.8 mV at worst (−40 °C)
   * - Sigma over mean of Io·RL of one x1 buffer, 30 mismatch samples
     - 2.5 %
     - 1.95 %
     - 2.39 %

With 100 ps edges the deviation is over the 20 mV limit, because the step reaches VB faster than the bias loop answers.

The last row is our own, in ``signoff/cml.toml``, and holds the plan's mismatch budget. The loop bench (``benches/cml_bias_loop.py``) finds the follower in the extracted netlist by its connections, breaks the loop at its emitter and measures the loop gain by Middlebrook's double injection, with 32 x1 tails on VB as in the other bias benches. The crossover lies between 186 MHz and 259 MHz with 2 pF on VB. As a second method, ``benches/cml_bias_loop.py --step`` steps 15 µA into VB and converts the overshoot into a margin with the second-order relations. On the run folders of the eight points, schematic and extracted, the overshoot stays below 0.1 %, which says only that the margin is 74° or more, in line with the AC figures. On the two-pole loop of the bench's tests the two methods give 45.06° and 45.02°.

VB is 1.307 V at tt, 25 °C and 3.30 V, the drop across r_sense (``reference_mv``) is 484 mV, and the cell draws 2.11 mA from VCC. The bias bench also prints the tail current and the swing Io·RL of one cml_buf_1 (``tail_ma`` and ``swing_mv``). At that point they are 0.699 mA and 378.8 mV. At ss the tail current is about 8 % lower (0.641 mA at 125 °C and 3.135 V), because the bias holds Io·RL and the loads are 9 % higher there, and the swing is 384.8 mV. The step deviation is largest when cold, about twice the 3.0 V figure, and the step deck at tt and −40 °C gives 9.84 mV with this cell's extraction and 9.85 mV with the earlier cell's, so it comes from the wider supply range and not from the split core. The cell draws about 0.3 mA more than at 3.0 V, because r_pullup's current follows VCC. A narrower r_pullup that kept the 3.0 V current raised the Io·RL sigma at ss to 2.62 % (``signoff sim signoff/cml.toml bias --samples 30 --corner ss``, with the core still one node), so we kept it. The locked tail_current and swing rows judge every cell through the swing bench (see Electrical benches).

Mismatch
~~~~~~~~

The sigma row above is measured on the extracted netlists. ``signoff extract`` merges parallel devices with the same nodes, so the four q_amp become one npn13G2 with Nx = 4 in the extracted netlist, and the kit's mismatch model then draws one device where the layout has four. With the core as one node the same happened to the four q_core, and at 3.3 V the extracted sigma at ss rose to 2.53 %, over the budget (``signoff sim signoff/cml.toml bias --samples 30 --corner ss`` on that layout with the new lock). A sensitivity study on the extracted netlist, kept outside the repository (1 mV on each HBT's base, 1 % on each resistor's length), put the merged q_core and the merged q_amp first among the contributors, ahead of the tail's own Vbe and the loads, so the core was split into four pairs. The schematic keeps every instance, and the same 30 samples (``signoff run signoff/cml.toml`` for the extracted rows, ``signoff sim signoff/cml.toml bias --samples 30 --schematic`` for the schematic rows) give:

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
     - 377.6 mV
     - 1.95 %
     - 360.6 mV to 394.8 mV
     - 0.664 mA to 0.725 mA
   * - extracted
     - ss
     - 383.4 mV
     - 2.39 %
     - 361.9 mV to 404.2 mV
     - 0.602 mA to 0.671 mA
   * - schematic
     - tt
     - 376.4 mV
     - 1.87 %
     - 356.3 mV to 388.8 mV
     - 0.658 mA to 0.718 mA
   * - schematic
     - ss
     - 381.7 mV
     - 2.22 %
     - 358.2 mV to 397.7 mV
     - 0.598 mA to 0.663 mA

Thirty samples give a sigma to within about 13 % of itself, and the seeds fall on other devices once the device list changes, so the schematic rows cannot be compared one for one with the 3.0 V figures (1.50 % and 1.77 %). The first cml_bias gave a tail-current sigma of 3.8 %.

The start-up runs begin with every node at 0 V, so a reference with a second stable state at zero current would fail them. cml_bias has no such state, because r_pullup lifts the gate and the follower turns on as soon as VCC rises.

Every simulation runs with ``rshunt=1e12 pivrel=1e-2``, set in ``signoff/cml.toml``. The 1 TΩ from every node to ground is there because the operating point of 32 extracted buffers on one bias cell stalled at tt, 125 °C and 3.00 V after a NaN from the HBT self-heating in the first Newton step. With rshunt alone, the step bench's transient on the split-core cml_bias crawled at tt and 125 °C (a rerun of its deck with 2 ps steps reached 0.6 ns of simulated time in about three minutes) while every node stayed at its operating point, and it finished normally without rshunt, with the larger relative pivot threshold, or with KLU. Removing the attofarad couplings between the four n1 nodes from the extracted netlist also freed it, so we read it as a pivoting fault of Sparse 1.3 and not as a fault of the circuit. The step figure of the earlier cml_bias and the swing bench's figures at ss stay the same to the last printed digit with ``pivrel=1e-2``. An absolute threshold (``pivtol=1e-10``) freed the step bench too, but brought the self-heating NaN back into the swing bench's operating point at ss. The swing deck also sets gmin to 1e-9 S, because once cml_dff_1 had its input capacitors the operating points of ss mismatch samples 1 and 20 at 125 °C and 3.135 V met that NaN and failed with ngspice's 1e-12 S (``signoff run signoff/cml.toml`` on the capacitors before the option); the deck names the settings that also failed. With 1e-9 S the swing figures move by a few microvolts at most against that run's converged points (``signoff sim signoff/cml.toml swing``).

The ss runs print many r3_cmc warnings of the form "V(i1,c) voltage is greater than specified by vmax" on rppd instances. V(i1,c) and V(i2,c) are the voltages from the two ends of the resistor body to its control node, which is the rppd's substrate terminal on VEE. The kit sets no vmax for rppd, so the model's default of 9.9e9 V applies, and only a Newton iterate far from any solution reaches it. In the runs of ``signoff run signoff/cml.toml`` every such warning falls inside ngspice's dynamic gmin stepping of an operating point (672 of them in the bias bench at ss, 125 °C and 3.135 V, all before "Dynamic gmin stepping failed"), and none after it converges or during a transient. At the converged points the largest voltage from an rppd terminal to its substrate is VCC itself, 3.465 V at most, so the model is not out of its range at 3.465 V. The stalled runs above were the exception, where the warnings repeated in every time step.

Electrical benches
------------------

Five more benches hold the electrical standard of every gate and the two analog cells. Each runs on the extracted cells, with VB from one cml_bias where a cell has a tail, and signoff runs each over the corners, the sweeps and the mismatch samples that its rows ask for.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it does
     - Figures and rows
   * - swing (``benches/cml_swing.sp``)
     - cml_buf_1 with A high and then A low, a cml_ef_1 on its outputs, and cml_dff_1 with D high and then D low, all read at DC at the last point of a DC sweep that raises CK from its low level to its high level. The master follows D while CK is low and holds it once CK has crossed, and the slave passes it to Q. Its post script (``benches/cml_swing_post.py``) computes the swing rule 6kT/q + 6·Io·Rex with ``edrix/swing_rule.py``, which takes re, xre and vbic_re from the HBT model section that the run loaded, the run's temperature and the measured tail current: the buffer's own pair for its outputs, an x1 clock pair at the follower's larger source current for the follower's, and the slave's data pair at the larger of the flip-flop's tails for its Q and Q_N and for the master's outputs, which drive that pair.
     - swing_mv of each output, balance_mv of each cell, tail_error_pct of every tail and source against 0.7 mA, rule_mv and margin_mv of each cell, for the swing, swing_margin, swing_balance, tail_current and the three mismatch rows; the same figures under the names swing_y_mv, buf_balance_mv, ef_swing_y_mv, ef_margin_y_mv, dff_swing_q_mv, dff_margin_y_mv and so on for each cell alone; master_swing_mv and master_margin_mv of the flip-flop's master, for our own master_swing_margin and master_swing_margin_mismatch rows in ``signoff/cml.toml``
   * - headroom (``benches/headroom.py``)
     - finds every npn13G2 of every cell that its deck places, in the extracted netlist, and takes its largest Vce and forward Vbc at DC in both input states and from 1 ns to the end of two transients with every input switching, the first with 0.3 pF and the second with 2 pF on VB. VB carries 32 x1 tails, as in the bias benches: the deck's own, a still cml_buf_1 (xstatic) and 13 copies of its VB current. The measured buffer xdut switches at 5 GHz between a like driver and a like load, and its driver xdrive takes ideal A-level edges of 20 ps (case 3.5 of the design review). A follower takes xdut's outputs and drives four clock pairs. The flip-flop takes D through three cml_buf_1 in series from ideal 10 ps edges, an edge every 151 ps, and CK at 10 GHz from a cml_buf_1 on ideal 20 ps edges and a cml_ef_1, and drives a cml_buf_1 (cases 5.4 and 5.5). The window holds 100 of D's edges, so that each direction meets every phase of a 2 ps grid against the clock, each edge followed by the 151 ps before the next (the deck says so, and ``tests/test_headroom.py`` counts them). The deck states the runs that checked its 1 ps step and its settling. Each device is named after its instance, for example xfdrive.Xq_a_n
     - vce_max_v and vbc_max_mv of every device, for hbt_vce, hbt_vce_stretch and forward_vbc, and for our own forward_vbc_inside row at 25 °C in ``signoff/cml.toml``, with a table per run in ``headroom.csv``
   * - delay (``benches/cml_buf_delay.sp``)
     - three cml_buf_1 shape the edge into the measured buffer, which drives one like load. Its post script prints the time-constant estimate of ``edrix/time_constant.py`` beside the simulated delay, and no row reads it.
     - buf_delay_ps for the rising and the falling output, for buffer_delay and its stretch row
   * - ringing (``benches/cml_ef_ringing.sp``)
     - a cml_ef_1 into one clock pair and one into four, each behind a cml_buf_1 (see cml_ef_1 above)
     - overshoot_pct of each edge and load, for ef_overshoot; level_shift_mv and clock_pair_ff, which no row reads
   * - termination (``benches/cml_term.sp``)
     - cml_term_100 driven differentially at DC, and with P and N driven together at 10 GHz
     - resistance_ohm, for termination, and common_mode_ohm, for termination_common_mode; half_p_ohm and half_n_ohm

Behind only two shaping buffers the rising and falling delays at ss still swap from stage to stage, so the bench uses three (see the deck's header). The planted fault ``load_lengthened`` makes one load of cml_buf_1 20 % longer in its source, and the swing bench then reads a balance of 72.4 mV at tt and 74.2 mV at ss (the faults check of ``signoff run signoff/cml.toml`` at this state), so swing_balance fails as the plan expects.

Wiring current
--------------

Every wire, via and cut that we draw inside a cell carries at most half of the kit's current density limit for its layer: 0.5 mA/µm on Metal1, 1 mA/µm on Metal2 to Metal5, 7.5 mA/µm on TopMetal1, 0.2 mA per Via1 to Via4 cut and 0.7 mA per TopVia1 (the specification's limits hold for 11 years at 105 °C and our slow corner is 125 °C, see the architecture's "Current and electromigration"). ``make wiring`` checks it, and ``make test`` runs it before signoff.

The check has two inputs. The first is the list of wire pieces that ``edrix/layout.py`` writes beside each GDS while it draws (``build/gds/CELL.wires.csv``): every bar's run to its trunk, every Via1 pad, via array, trunk segment, track segment, rail strap, link and capacitor stack, with the net, the layer, the drawn width across the current, the length, the number of cuts and two nodes. A bar's current enters along its contact, so where a pad sits on the bar only the part of the contact beyond the pad's farther edge sends its current along the bar, and the piece records that share. The second input is the operating current of every terminal of every HBT and resistor. ``edrix/wiring.py`` puts a 0 V source in series with each terminal of a copy of the schematic netlists and runs one cml_bias with the buffer under test and 31 more x1 tails (one buffer whose VB current an F source copies 30 times, as in the bias benches), a cml_ef_1 on the buffer, a cml_dff_1 and a cml_term_100 with a static 400 mV differential on P and N, its design current of 4 mA. It sweeps CK from low to high with A, D and the line high and again with them low, and reads the first and last points of each sweep, at tt and ss, −40 °C and 125 °C, VCC 3.135 V and 3.465 V: 32 states. The same deck on the extracted netlists must draw each cell's supply current within 0.5 %, because the extraction adds only capacitors and the extracted devices lose their names. Each net's pieces then form a resistor network with the kit's sheet and via resistances (``libs.tech/parasitics/itf/sg13g2_typ.itf``), the terminals inject their currents, and the rails, or each end of a pin's trunk in turn, take the rest. A piece's density is its current times its share over its width, or its current over its cuts, and each piece keeps its worst state.

The check's tests (``tests/test_wiring.py``) give each limit a case just under and just past it (0.399 mA and 0.401 mA through 0.8 µm of Metal1, 0.4 µm of Metal2 and two cuts), two straps and two vias in both orders, two states in both orders, and a missing or garbled wire list or current table, which must fail. A network of two parallel Metal2 paths, 10 µm and 5 µm long, splits 0.9 mA into 0.3 mA and 0.6 mA as a hand calculation gives. On the kit's cells, with the states cut to tt and ss at 25 °C and 3.30 V, the termination's link carries 4.0 mA at tt within 2 % (400 mV over 2 × (260 Ω/sq × 1.655 µm / 10.006 µm + 2 × 35 Ω·µm / 10 µm) = 100.0 Ω), and the buffer's tail bar 0.70 mA within 4 %. A copy of the extracted cml_buf_1 with a longer r_tail fails the supply comparison.

The first run of the check listed 84 pieces over the limit in the cells as drawn before it: the bars of collectors and resistor heads whose current ran sideways to an off-centre trunk through 0.24 µm or 0.3 µm of Metal1 (cml_bias's follower collector at 4.0 mA/µm, case 4.1 of the design review), the links between resistor heads (cml_dff_1's folded degeneration at 2.3 mA/µm, the termination's centre tap at 13.3 mA/µm), and most of cml_bias's wiring, whose error amplifier draws up to 1.43 mA through r_pullup and q_amp_diode. A trunk now gives a landing, the Metal1 height that would carry its whole current sideways at the halved limit (1.5 µm for 0.7 mA), and each of its bars grows away from its device to that height times the bar's share, but at least as far as the trunk's cuts need. A net gives its links a height, and a rail strap may be wider than its terminal. cml_term_100's P and N trunks now cover their heads (9.6 µm wide, 23 cuts in one row), and its heads meet through 8.4 µm of Metal1. cml_bias's gate, n3 and follower nets are wider, and its Metal3 buses moved to make room (see the cell's layout). Every cell then passes, with these worst pieces (``make wiring`` at this state):

.. list-table::
   :header-rows: 1

   * - Cell
     - Worst wire
     - Worst cut
   * - cml_buf_1
     - 0.468 mA/µm of Metal1: q_tail's collector to its trunk, 1.5 µm, 0.70 mA
     - 0.176 mA: four Via1 cuts on the degeneration trunk
   * - cml_ef_1
     - 0.879 mA/µm of Metal3: the 0.8 µm level track, 0.70 mA
     - 0.176 mA: four Via1 cuts on the degeneration trunk
   * - cml_dff_1
     - 0.468 mA/µm of Metal1: the 1.5 µm link between the degeneration segments, 0.70 mA
     - 0.176 mA: four Via1 cuts on the degeneration trunk
   * - cml_term_100
     - 0.476 mA/µm of Metal1: the 8.4 µm link between the heads, 4.0 mA
     - 0.174 mA: 23 Via1 cuts on the N trunk
   * - cml_bias
     - 0.962 mA/µm of Metal3: the 1.0 µm VB bus, 0.96 mA at tt, 125 °C, 3.135 V
     - 0.179 mA: eight Via1 cuts on r_pullup's trunk, 1.43 mA at tt, 125 °C, 3.465 V

The limits are 0.5 mA/µm on Metal1, 1 mA/µm on Metal3 and 0.2 mA a cut. Except for cml_bias, every worst piece comes at tt, −40 °C and 3.135 V, where the tails run highest. The landings' capacitance adds 0.03 ps to the buffer's delay at tt and at ss (5.00 ps and 6.75 ps against 4.97 ps and 6.72 ps, in the datasheet that ``make datasheet`` writes at this state and in the one before this change).

The check has limits that its figures do not show. It reads the wire list that the layout step writes, not the GDS, so a shape drawn outside ``edrix/layout.py`` is not seen; the kit's DRC and LVS tie the GDS to the netlist, not to the list. The metal inside the kit's PCells and the substrate ties are not judged, and neither are the PCells' contacts, which are long bars where the specification gives 0.3 mA per contact (``signoff/pending``). A bar's current is spread evenly along its contact. The currents are DC in static states, so a switching edge's charging current is not counted. The rail bands belong to the routed block's current-density tool, which is not written yet (``signoff/pending``).

Timing views
------------

``make lib`` characterises every cell on the netlists that ``signoff extract`` writes, at each corner of the specification, with one cml_bias on VB as in the sign-off fixture. ``python -m edrix.characterise`` runs one ngspice job per table point in a pool of workers (by default one for each core that the process may use), each worker in its own folder under ``build/characterise/`` and each ngspice run on one thread. It writes ``build/lib/edrix_cml_tt.lib`` and ``build/lib/edrix_cml_ss.lib``, and ``make update`` copies them to ``lib/``. ``python -m edrix.verilog`` then writes ``verilog/CELL.v`` from the committed typical Liberty, so the Verilog delays are always those of the committed tables.

The input is a straight ramp between the pin's two levels of ``signoff/cml.toml`` (VCC and VCC − 380 mV for an A-level pin), with its complement ramping the other way. Delays run from 50 % of the input's swing to 50 % of the output's own swing, and transitions from 20 % to 80 % of the output's swing. Both outputs of a pair carry the same load.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay and transition
     - 3 input transitions (3, 8 and 20 ps) by 3 loads on each output: 2, 8 and 20 fF for cml_buf_1, and for cml_ef_1 one clock pair (7 fF), four (28 fF) and 45 fF, four with about 80 µm of Metal3
   * - Input capacitance
     - charge into the pin over each edge of the grid, less its base current before and after, divided by the swing, averaged over the grid
   * - VB capacitance
     - small-signal at 1 GHz, with VB held at the bias cell's voltage
   * - P, N and CT capacitance of cml_term_100
     - small-signal at 1 GHz on one pin, the others open, so P and N read their 50 Ω in series with the centre tap's capacitor
   * - cell_leakage_power
     - VCC times the current of the cell's own VCC source in each input state, without the bias cell

The Verilog delays are the typical tables at the middle transition (8 ps) and a like load: one A input for cml_buf_1, one clock pair for cml_ef_1 and one D input for cml_dff_1. signoff's arcs check simulates the tables again and agrees within its 5 % or 2 ps. Its charge-over-swing figure for A is 4 % (tt) to 10 % (ss) below ours (7.82 fF against 7.47 fF to 7.51 fF at tt, 9.13 fF against 8.23 fF at ss, in the arcs check of ``signoff run signoff/cml.toml`` at this state), within the check's factor of 1.35. We integrate for 300 ps after the edge, so that the charge includes the base current's slow settling. For cml_ef_1 the same check reads 2.35 fF for A at tt against our 2.38 fF, and 2.64 fF at ss against 2.74 fF, and its leakage items agree within 0.4 % (4.590 mW against 4.597 mW at tt).

cml_dff_1 has an ff group clocked on CK, clock-to-Q arcs from CK to Q and Q_N, setup and hold tables on D, and CK's least high and low pulse. Every run first stores the opposite of the bit under test at a clock edge, opens the master and moves D to the bit. Clock-to-Q is measured at the 3 by 3 grid of CK transitions and loads, from 50 % of CK's swing to 50 % of Q's, with D settled for 2 ns before the edge, because Q is later the longer the switched-off pairs have floated (case 5.2 of the design review). These runs step by at most 0.5 ps around their input edges and from 70 ps before the measured edge, and leave the 2 ns between to ngspice's own error control. On one arc at tt this gave 15.317 ps of clock-to-Q, against 15.320 ps with 0.25 ps steps throughout and 15.314 ps with 0.5 ps steps throughout (hand runs of the characteriser's deck, kept outside the repository).

Setup and hold are searched at the 3 by 3 grid of D and CK transitions, rising and falling D, and the pulse widths at the middle clock transition. A run passes when Q takes the bit no more than 10 % later than in the settled run, and holds it to the end of the run. The settled run is the same sequence with D at its new level 75 ps before the measured clock edge and nothing else moving near it, one for each CK transition and bit. Each search halves a bracket a fixed number of times and never runs its ends. The roots, bit 1's setup in the middle row of its table, bit 1's hold in the middle of its table and bit 1's two pulse widths, halve their whole range six times (setup from 30 ps to 0 ps, hold from 20 ps to −20 ps, a pulse from 60 ps down to the clock's ramp). Every other search halves a bracket centred on a fixed neighbour's result: the other points of bit 1's tables four times around the middle row's point of their column (setup) or the middle point (hold), and every search of bit 0 three times around bit 1's result at the same point. Each bracket is as wide as gives the roots' resolution, 0.47 ps for setup, 0.63 ps for hold and 0.73 ps for the pulses, and a search that never sees one run pass and one fail stops the characterisation with an error. A search starts only when its neighbour has finished, so the tables do not depend on the number of workers or on which finished first. A corner takes 158 transients for the 40 searches, 6 of them settled runs, where searches that checked both ends of the whole range and halved it six times took 320. signoff's arcs check simulates the delay, transition and constraint tables again. It works the cell 2 ps past a setup and a hold of the tables and disturbs it short of them (for D rising at tt, a setup of 16.41 ps works at 18.41 ps and is disturbed at 11.48 ps), and every such item passes, as do the capacitance items (D 9.77 fF in our Liberty against 9.33 fF to 9.54 fF of charge over swing in signoff's ngspice at tt), in the arcs check of ``signoff run signoff/cml.toml`` at this state. It does not simulate min_pulse_width, so ``tests/test_flip_flop.py`` runs the extracted cell at tt with a CK high pulse of the Liberty's width, where Q takes D, and of half of it, where it does not. The Verilog model holds the setup and hold of the middle transitions in ``$setuphold``, and both widths in ``$width``.

The characteriser's decks load the kit's MOS and diode models only when a netlist holds such a device. Left out, they took the start-up of a flip-flop run from 0.35 s to 0.05 s, and the run wrote the same waveform to the last digit (hand runs of one search deck, kept outside the repository).

The cell's static power is its own VCC current, about the tail current, times VCC. signoff's arcs check counts the sources on the cell's own ports, so the fixture in ``signoff/cml.toml`` feeds cml_bias from a voltage-controlled copy of VCC (``ebias``), and the cell's VCC source carries only the cell's current. The leakage items then agree within 0.4 % (2.299 mW in our Liberty against 2.302 mW in signoff's ngspice at tt, 1.993 mW against 2.001 mW at ss, in the arcs check of ``signoff run signoff/cml.toml`` at this state). ``tests/test_characterise.py`` also holds our figure to VCC times the tail current of the bias bench.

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
     - 4.973 ps, 4.895 ps
     - 4.949 ps, 4.868 ps
   * - Delay at ss, rise and fall
     - 6.725 ps, 6.622 ps
     - 6.692 ps, 6.586 ps

The two agree within 0.5 % on every delay (``make second-extraction`` at this state).

