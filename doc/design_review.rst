Design review
=============

The plan was reviewed before any design work, again after cml_buf_1 and cml_bias landed, a third time when the supply moved to 3.3 V, and a fourth time after cml_dff_1 landed. The last section gives the time of a CI run on two cores and its projection for the complete set. Further cases came from a reading of the plan and the specification and from our own benches. These tables keep each finding with its fix and with the test or run that covers it. A finding stays open until that test or run exists in CI and passes.

The limits that the fixes rely on are rows of the locked specification, ``signoff/cml.limits.toml`` for the library and ``signoff/demo.limits.toml`` for the demonstrator. A row named below is a row of one of those files.

Before design
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 25 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-1
     - A single-level tail sits one Vbe below VCC and sees Vce = 1.85 V at tt and 2.06 V hot at 3.15 V (the first plan's highest supply), past breakdown.
     - serious
     - Every tail sits at VCC − 2Vbe. cml_buf_1 has a level diode (q_level, npn13G2 Nx = 1) between its pair and its tail.
     - the headroom bench's Vce row on each cell
     - met for cml_buf_1, cml_ef_1, cml_dff_1 and cml_bias. The largest Vce in cml_buf_1 is 1.493 V (q_tail of the buffer on the flip-flop's Q at tt, 125 °C, 3.465 V), in cml_ef_1 1.463 V (q_source_n at the same point) and in cml_dff_1 1.485 V (slave_q_tail there), with the inputs switching, in ``signoff run signoff/cml.toml`` at this state
   * - DR-2
     - The VB follower has its collector on VCC and an open base, so it sees about 1.85 V to 2.08 V in the open-base breakdown case.
     - serious
     - cml_bias drops the follower's collector one Vbe through a diode-connected npn13G2, and the follower's base is held by the reference loop.
     - the headroom bench on cml_bias
     - met. q_follower reaches 1.453 V at most (tt, 125 °C, 3.465 V), in ``signoff run signoff/cml.toml`` at this state
   * - DR-3
     - A latch pair at Nx = 2 and 1 mA divides only up to 30 GHz at ss.
     - serious
     - The divider is an x2 cell at the library's 0.7 mA per emitter (Nx = 2, 1.4 mA, RL 270 Ω). It must divide at 40 GHz at every corner, with 80 GHz at tt as a stretch figure.
     - the divider_rate row
     - open, cml_div2_2 is not built
   * - DR-4
     - An HBT pair driven from 0 to 1.2 V saturates its tail, and signoff would run the input cell with VDD at VCC.
     - serious
     - cml_in_cmos steers with sg13_lv MOS and reaches the output through HBT cascodes. Its configuration sets VDD to vdd_core.
     - the headroom bench on cml_in_cmos
     - open, cml_in_cmos is not built
   * - DR-5
     - An analog configuration with only tt and ss is refused by ``signoff validate``.
     - serious
     - signoff/demo.limits.toml holds an ff corner (bcs, −40 °C, VCC 3.465 V, vdd_core 1.32 V) beside tt and ss.
     - ``signoff validate signoff/demo.toml``
     - open, the demonstrator is not built
   * - DR-6
     - The CI budget does not cover a two-core machine.
     - serious
     - 45 minutes of wall time with two cores, measured at each review, with three by three grids.
     - a timed two-core run at each review
     - met at this state: 1596 s for ``taskset -c 0,1 bash .ci/run`` on a clean clone of 379ed98 beside the shared folder with an empty HOME and CI=true, venv install and characterisation included. The section CI time below gives each step and check, and the projection for the complete set
   * - DR-7
     - Shared rails carry twice the current that was counted, at a hotter corner than the specification's limits assume.
     - moderate
     - Half the specification's limits, 2.0 µm rail bands on Metal1 and Metal2, straps at most 30 µm apart with at least 30 cuts per level.
     - the current-density check on the routed block
     - open, no routed block yet
   * - DR-8
     - A 450 mV swing lets the upper tier saturate when hot.
     - moderate
     - ΔV and every forward Vbc at or below 420 mV, aiming at 380 mV. At 0.7 mA per emitter the plan computes the swing rule's minimum as 341 mV at ss from the kit's model card, which leaves room for the spread in DR-13. Our swing-rule tool recomputes it for every run from the run's own HBT model section and temperature and the measured tail current (273.9 mV at tt, 329.1 mV at ss, where the tail is 9 % low, in ``signoff run signoff/cml.toml`` at this state).
     - the swing, swing_mismatch and forward_vbc rows
     - met. The swing is 386.2 mV at most over the sweep (cml_dff_1's Q at ss, 125 °C, 3.30 V) and 404.1 mV in the worst of 30 mismatch samples, and the largest forward Vbc of any HBT is 416.7 mV at the locked points (ss, 125 °C, 3.465 V) and 417.5 mV at 25 °C (ss, 3.135 V), on the switching pair of the cml_buf_1 that drives the flip-flop's D (case 5.5). Figures from ``signoff run signoff/cml.toml`` at this state
   * - DR-9
     - β is nearer 200 than 300, and a long bias rail fed from one end drops too much.
     - moderate
     - Budget β = 200, one bias cell per 300 µm of row or the rail fed from both ends, tail currents along a row within 5 %.
     - the demonstrator's tail_agreement row, and the vb_load_step row (1 to 32 tails on one cml_bias)
     - open, the load step is met (−0.12 % at worst in ``signoff run signoff/cml.toml`` at this state) but the demonstrator is not built
   * - DR-10
     - The platform's tracks miss our pins.
     - moderate
     - Our own track script with Metal2 at x = 0.24 + 0.48k µm, and the pin-access script reads the same tracks.
     - the pin-access script and the routed block
     - open, no routed block yet

After the first cells
---------------------

These findings came from a speed study, a probe of the two extracted cells and a reading of the changed plan. They moved the library to 0.7 mA per emitter and led to the locked specification. cml_buf_1 now runs at 0.7 mA in one emitter, and cml_bias has a reference of parallel devices (see the cell descriptions).

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 25 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-11
     - cml_buf_1 at 0.5 mA per emitter gives 5.40 ps at tt and 7.32 ps at ss in an extracted ring, slower than the same cell at 0.8 mA per emitter while it draws more current.
     - moderate
     - Every switching pair runs at 0.7 mA per emitter, x1 at Nx = 1 and 0.7 mA, x2 at Nx = 2 and 1.4 mA.
     - the resizing's study and the buffer_delay row (7 ps)
     - met, 4.97 ps at tt and 6.72 ps at ss (the slower edge) from the delay bench in ``signoff run signoff/cml.toml`` at this state. The 4 ps stretch figure at tt is missed
   * - DR-12
     - The first bias cell gives a tail-current sigma of 3.8 % under the kit's mismatch models, and 2 of 30 samples at ss fall below 0.85 mA.
     - serious
     - Tail current, swing and rule margin are judged in each of 30 mismatch samples at tt and ss. The bias reference is built from parallel instances and wider resistors, with a sigma budget of 2.5 % for Io·RL.
     - the tail_current_mismatch, swing_mismatch and swing_margin_mismatch rows, and our own bias_swing_sigma row
     - met. In 30 samples at tt and ss the tail current stays within −14.5 % and +3.5 % of 0.7 mA, the swing within 358.1 mV and 404.1 mV, and the rule margin at or above 33.4 mV (cml_ef_1's outputs against the x1 clock pair's rule; 40.4 mV for cml_buf_1). bias_swing_sigma is 1.95 % at tt and 2.39 % at ss, after the bias core was split into four pairs (case 3.2). Figures from ``signoff run signoff/cml.toml`` at this state
   * - DR-13
     - At 0.8 mA per emitter and a 390 mV aim, one of 30 samples passes 420 mV with a probability near one half at tt alone.
     - serious
     - 0.7 mA per emitter and a 380 mV aim, with the swing budget of the plan. Matched devices are separate parallel instances, because the kit's npn13G2 mismatch does not shrink with Nx.
     - the three mismatch rows
     - met, see DR-12
   * - DR-14
     - Holding Io·RL at ss, where rppd is 9 % high, sets the tail 8 % low, which leaves little of the 15 % window for mismatch.
     - serious
     - The 2.5 % mismatch budget fits ±2.2 sigma beside the 8 % shift. The shift is stated in the plan so that no one trims it away.
     - the tail_current and tail_current_mismatch rows
     - met, with little room under mismatch. Over the sweep the tail current is −9.7 % at worst (ss, −40 °C, 3.465 V), and in 30 mismatch samples −14.5 % at worst (ss), 0.5 % inside the row. Figures from ``signoff run signoff/cml.toml`` at this state
   * - DR-15
     - The bias loop's phase margin falls to 40° with 600 fF on VB and to 20° with 5 pF.
     - moderate
     - Phase margin at least 45° with 32 x1 tails and with 0.3 pF and 2 pF on VB, over −40 °C and 125 °C at 3.135 V and 3.465 V.
     - the bias_phase_margin row
     - met, 83.8° at least in ``signoff run signoff/cml.toml`` at this state
   * - DR-16
     - Driven differentially, the termination's centre tap is a virtual ground, so a missing decoupling capacitor still gives 99 Ω at 40 GHz.
     - moderate
     - The differential resistance is judged at DC, and the common-mode impedance at 10 GHz must be 35 Ω or less.
     - the termination and termination_common_mode rows, and a test of the termination bench with the capacitor taken out
     - met. cml_term_100 gives 99.96 Ω at tt and 109.19 Ω at ss, and 28.02 Ω and 29.61 Ω at 10 GHz in common mode, in ``signoff run signoff/cml.toml`` at this state. Without c_tap the bench reads more than 1 kΩ (``tests/test_ef_term_benches.py``)
   * - DR-17
     - Wiring costs an x1 output about 0.4 ps per fF at ss, not 0.25 ps.
     - moderate
     - An x1 output drives at most about 4 fF of routed wire, and longer nets take x2.
     - the buffer_delay row and the Liberty arcs on routed nets
     - open. The delay bench's 6.76 ps at ss leaves 0.24 ps, less than 1 fF of wire, and the Liberty tables of ``lib/`` give the cost of a load, but there is no routed block yet
   * - DR-18
     - A bias cell that may feed 300 µm of row carries about 37 tails, while the load rows used 32.
     - moderate
     - One bias cell feeds at most 32 x1 tails (16 x2) and at most 300 µm of row.
     - the vb_load_step and bias_phase_margin rows
     - met, −0.12 % at worst and 83.8° at least with 32 tails of the 0.7 mA buffer in ``signoff run signoff/cml.toml`` at this state. An earlier load-step figure came from a bench whose ``m=31`` multiplied only the load buffers' resistors. The benches now place one load buffer and copy its VB current 30 more times, and ``tests/test_bias_load.py`` checks that against 31 instances

Third round, the supply
-----------------------

The extracted cml_buf_1 missed the forward_vbc row when cold at 3.0 V (case 3.1), and schematic studies of a series-gated latch showed that every two-level cell would miss it too. The plan moved to VCC 3.3 V ±5 % with the 450 mV degeneration kept, and a new lock came with it. The same round found two faults in our flow.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 25 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-19
     - A series-gated x1 latch with 450 mV of degeneration reaches about 499 mV of forward Vbc on its tail at ss, −40 °C and 2.85 V while the clock crosses, like the extracted buffer's 548 mV.
     - serious
     - VCC 3.3 V ±5 %, with the corners tt 3.30 V and ss 3.135 V and sweeps over 3.135 V, 3.30 V and 3.465 V. cml_buf_1 keeps its level diode and its 450 mV degeneration.
     - the forward_vbc and hbt_vce rows on every cell
     - met for cml_buf_1, cml_ef_1 and cml_bias: the measured buffer's q_tail reaches 256.6 mV of forward Vbc at ss, −40 °C and 3.135 V while its inputs cross, and the largest Vce of any HBT is 1.493 V (the q_tail of the cml_buf_1 on the flip-flop's Q at tt, 125 °C, 3.465 V), in ``signoff run signoff/cml.toml`` at this state. The 1.4 V stretch figure is missed there, on every buffer's q_tail, on cml_ef_1's sources (1.463 V) and on cml_bias's q_follower (1.453 V). The tails of cml_dff_1 reach 264.1 mV of forward Vbc (ss, −40 °C, 3.135 V) and 1.485 V of Vce (tt, 125 °C, 3.465 V). Open for cml_and2_1 and cml_xor2_1, which are not built
   * - DR-20
     - A D edge while the latch holds lifts Q above VCC through the off data transistor's Cbc, so the hold pair reaches 425 mV to 442 mV of forward Vbc.
     - serious
     - The latch cuts the feedthrough without giving up the swing rule's margin, for example with neutralising capacitance equal to the data pair's Cbc.
     - the forward_vbc row on cml_dff_1 and every two-level cell
     - met for the hold pairs of cml_dff_1, which have cap_cmim of about the data pair's Cbc from each data input to the opposite data collector: 373.5 mV in the master and 412.6 mV in the slave at most (ss, 125 °C, 3.465 V), in ``signoff run signoff/cml.toml`` at this state. Open for the two-level gates, which are not built
   * - DR-21
     - The AND's lower-tier transistor whose collector goes straight to an output sees 1.82 V to 2.02 V.
     - serious
     - A common-base npn13G2 with its base on VCC between that collector and the output.
     - the hbt_vce and forward_vbc rows on cml_and2_1
     - open, cml_and2_1 is not built
   * - DR-22
     - With its gate at 1.08 V the input cell's NMOS holds its source near 0.33 V when cold, about 1.04 V below a VB tail's base.
     - serious
     - The input cell's tail is an sg13_lv NMOS mirrored from a VB-driven npn13G2, without a level diode.
     - the forward_vbc and mos_voltage rows on cml_in_cmos
     - open, cml_in_cmos is not built
   * - DR-23
     - The E²CL latch needs its clock at C level, which puts its tail collector below its own emitter when cold.
     - serious
     - Its stack gets its own review before its issue is filed, and the divider's stretch rate does not count on it.
     - that review
     - open
   * - DR-24
     - Metal1 carries 44 % of a rail's current, more than was counted.
     - moderate
     - Supply straps at most 22 µm apart, and the current-density tool splits each band by conductance.
     - the current-density tool on the routed block
     - open, no routed block yet
   * - DR-25
     - Two lines of the plan kept the old 300 mV degeneration and a level diode in the EF pull-down.
     - moderate
     - 450 mV everywhere, and cml_ef_1 pulls down with a resistor or a level resistor of 0.72 V to 0.88 V.
     - the headroom rows on cml_ef_1
     - met. cml_ef_1 pulls down with a VB source under a 0.80 V level resistor. Its sources reach 1.463 V of Vce (tt, 125 °C, 3.465 V) and 338.9 mV of forward Vbc (ss, −40 °C, 3.135 V), in ``signoff run signoff/cml.toml`` at this state
   * - DR-26
     - The arcs check counts the sources on the cell's own ports, and our fixture hung cml_bias on the cell's VCC, so VCC carried 7.505 mW at tt against the cell's 2.097 mW.
     - moderate
     - The fixture in ``signoff/cml.toml`` gives cml_bias its own supply, a voltage-controlled copy of VCC.
     - the arcs check's leakage items
     - met. Every leakage item passes at tt and ss. Our Liberty gives 2.299 mW at tt and 1.993 mW at ss, and signoff's ngspice 2.302 mW and 2.001 mW, in ``signoff run signoff/cml.toml`` at this state
   * - DR-27
     - Two builds that drew PCells at once collided in the kit's temp file NAME_pre.py, and a clean-clone CI run ended SIGNOFF FAIL.
     - serious
     - ``edrix/kit.py`` points the kit's loader at a temp folder of its own while it imports SG13_dev.
     - ``tests/test_kit.py``, which builds cml_buf_1 in two processes at once and also with every NAME_pre.py name blocked in the shared temp folder
     - met. The blocked case fails without the fix and passes with it

Fourth round, speed, paths and CI time
--------------------------------------

After cml_ef_1, cml_term_100 and cml_dff_1 landed, a clean clone was timed on two cores, a random probe drew 12 points on the extracted cells, OpenSTA with our Liberty was run along paths of our cells against ngspice, and three schematic studies took apart the flip-flop's forward Vbc, the divider's speed and the E²CL latch's stack. A reading of the changed plan and its work items added DR-34 to DR-38.

.. list-table::
   :header-rows: 1
   :widths: 6 22 9 25 25 13

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - DR-28
     - No CML latch pair reaches the divider row at ss. Without neutralising capacitors and with its own x1 output buffer it divides up to 37.4 GHz at ss on the schematic, and 31.6 GHz with 10 fF on every node, against 40 GHz after extraction.
     - serious
     - The divider drops the neutralising capacitors and buffers its outputs. The cascoded E²CL latch gets a stack study first, and the divider takes it if the study shows 40 GHz at ss. The row is not eased.
     - the divider_rate row
     - open, cml_div2_2 is not built
   * - DR-29
     - STA with our Liberty is optimistic at the flip-flop. With CK through cml_buf_1 and cml_ef_1, clock-to-Q with Q rising was 17 % slower in ngspice, and the setup for D falling at ss needed 3.2 ps more than the Liberty gave, because the push-out reference was taken with 30 ps of setup, where clock-to-Q is still 3.7 % to 6 % slow.
     - serious
     - Our cells' edges as the driver waveform, rise and fall capacitance on every input, the push-out against a settled clock-to-Q, and our own path check.
     - the path check
     - open. The push-out is now taken against a settled run (case 5.3), which raised the setup tables by 1.4 ps to 2.8 ps at tt and 3.8 ps to 5.6 ps at ss (``make lib`` at 7b530e1 against the Liberty of cbdaeac). The driver waveform, the capacitances and the path check are not done
   * - DR-30
     - The master's data pair of cml_dff_1 reaches 438 mV of forward Vbc on the extracted cell (ss, 125 °C, 3.465 V), about 50 mV of it from the hold pair's floating common node.
     - serious
     - The master's swing is reduced only as far as the swing rule allows in every mismatch sample, which a row on the master's outputs holds.
     - the forward_vbc row and the master_swing_margin rows
     - met. The master's loads are 505 Ω, and the cell's worst forward Vbc is 412.4 mV (the slave's hold pair at ss, 125 °C, 3.465 V), 409.6 mV on the master's data pair (case 5.1)
   * - DR-31
     - CI grows past 60 minutes with the complete set. A clean clone took 2161 s on two cores with five cells, 719 s of it characterisation and 1068 s signoff's spec check, a third of that the four bias benches that solve 32 extracted buffers.
     - serious
     - One extracted load buffer with its VB current copied 30 times stands for the 31 identical static tails, checked once against 31 instances. Searches take their bracket from a finished neighbour. Nothing measured is dropped.
     - a timed two-core run at each review
     - met for the five cells: 1596 s on two cores with characterisation at 397 s (section CI time); the complete set's projection is over the budget (DR-38)
   * - DR-32
     - cml_bias's follower collector reaches its trunk through 1.9 µm of 0.24 µm Metal1 at 0.94 mA, four times the halved limit, and no check looks inside a cell.
     - serious
     - A wiring check on every cell against half the kit's limits.
     - the wiring check, ``make wiring``
     - met. Every wire and via of every cell is within half the kit's limit (case 4.1)
   * - DR-33
     - A slow input edge pushes a buffer's input pair past 420 mV. An ideal A-level source with 20 ps edges at 5 GHz gave 427.3 mV at tt, 55 °C and 3.376 V, and 416.5 mV behind a cml_buf_1.
     - moderate
     - The headroom bench adds the slow ideal drive at the sweep's points.
     - the forward_vbc row on cml_buf_1
     - met at the sweep's points, 385.7 mV at most, but the draw's own figure is not reproduced (case 3.5)
   * - DR-34
     - Characterising with our own edges would fail signoff's arcs check, which replays each arc with both pins of a pair switching together. A clock-to-Q taken with cml_ef_1's late CK_N is 3.3 ps to 4.1 ps longer than the replay.
     - serious
     - The tables stay on edges that signoff replays, with our cells' edge shape as the declared driver waveform. The late complement goes into the driving cell's arc where signoff still agrees, and otherwise to the path check.
     - the arcs check and the path check
     - open
   * - DR-35
     - The master's swing has a window of about 18 mV: at most about 366 mV at ss for forward_vbc, and over the swing rule in its worst mismatch sample.
     - serious
     - Loads chosen from both limits, the master's 30 samples run before the layout is redrawn, and the row using the swing-rule tool per sample.
     - the master_swing_margin rows and forward_vbc
     - met with 505 Ω: 10.4 mV under forward_vbc and 14.1 mV over the swing rule in the worst sample (case 5.1)
   * - DR-36
     - The divider's way to its row rested on the E²CL latch's speed against the neutralised x1 latch (1.65 times), where against the divider's buffered CML pair it is about 1.27 times.
     - serious
     - The E²CL study runs the cascoded pair as the divider would use it, with 10 fF on every node, and the divider takes it only if it shows 40 GHz at ss. The divider is its own latch pair.
     - the E²CL study and the divider_rate row
     - open
   * - DR-37
     - The headroom bench misses clock phases. Its window holds 12 of the 20 data-to-clock phases of a 5 ps grid, 6 of 10 for each direction of D, and the flip-flop's worst instant lies at one phase.
     - serious
     - A whole cycle of phases, or a data period that steps each direction by 5 ps within the window, stated in the deck.
     - the headroom bench
     - met. The window holds 100 edges of D, each direction at every phase of a 2 ps grid, and a test counts them
   * - DR-38
     - The CI budget was gated before its costliest parts: a second flip-flop, the divider's search, the routed block and the demonstrator's searches come later.
     - serious
     - The CI repair projects the complete set from measured marginal costs, at most 2700 s. Searches take their brackets from fixed neighbours, so the rebuilt Liberty never depends on worker timing.
     - a timed two-core run at each review
     - open. The projection in the section CI time reaches about 3500 s on the run of 379ed98 (1596 s), whose headroom window and wiring check this projection had not counted; the demonstrator's searches and the routed block are estimates, not runs

Cases from a reading of the plan
--------------------------------

These cases were found by reading the plan, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 18 12

   * - Case
     - Failing case
     - What we did
     - Covered by
     - State
   * - 2.1
     - A reference resistor from VCC makes the bias current follow VCC − 2Vbe, which the two sign-off corners hide because supply and temperature cancel there.
     - The case held. With a replica of cml_buf_1's tail fed from VCC through one rppd sized for 0.7 mA at 3.3 V (``make review``, review/naive_bias.sp, schematic level at tt), the tail current is 0.589 mA cold at 3.135 V and 0.836 mA hot at 3.465 V, and the swing reaches 459 mV. The deck's first version set the temperature before a ``reset``, which reloads it, so its earlier figures were all taken at 27 °C. cml_bias sets the tail current from a bandgap-style loop instead, and the tail_current row runs over −40 °C to 125 °C and VCC 3.135 V to 3.465 V with VB made by cml_bias.
     - the tail_current row
     - met, −9.4 % to +0.1 % of 0.7 mA over the row's sweep from the swing bench in ``signoff run signoff/cml.toml`` at this state
   * - 2.2
     - Start-up and the response to a supply step have no row, so a reference with a zero-current state would pass every bench.
     - The case held for the plan, which had no such row. The start-up bench ramps VCC from 0 V in 1 µs and in 10 ns with every node discharged, and the step bench moves VCC between 3.135 V and 3.465 V in 10 ns, at both temperature extremes.
     - the startup_slow, startup_fast and supply_step rows
     - met
   * - 2.3
     - The MOS voltage row of cml_in_cmos never sees the 1.32 V CMOS supply.
     - The mos_voltage row sweeps vdd_core over 1.08 V and 1.32 V apart from VCC and temperature, with the input switching.
     - the mos_voltage row
     - open, cml_in_cmos is not built

Cases from the benches
----------------------

These cases came from the characterisation benches, on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 18 12

   * - Case
     - Failing case
     - What we did
     - Covered by
     - State
   * - 3.1
     - cml_buf_1's tail q_tail reaches a forward Vbc of 548 mV at ss, −40 °C and 2.85 V (522 mV at tt) while its inputs cross, against 420 mV. With both switches conducting, the common node and the tail collector one level-diode Vbe below it drop by about half the swing, while VB stays put. At rest the figure is 362 mV. The plan's headroom table counts a 300 mV degeneration and only the inputs at rest, while cml_buf_1 drops 450 mV for the tail's own mismatch.
     - The plan moved the supply to 3.3 V ±5 % (DR-19), which the two-level cells need too, and cml_buf_1 keeps its level diode and its 450 mV degeneration. Nothing in the cell changed.
     - the forward_vbc row
     - met. The measured buffer's q_tail reaches 262.7 mV at ss, −40 °C and 3.135 V while its inputs cross, and no HBT of cml_buf_1, cml_ef_1 or cml_bias passes 417.5 mV, in ``signoff run signoff/cml.toml`` at this state
   * - 3.2
     - At 3.3 V our bias_swing_sigma row missed at ss, 2.53 % against 2.5 %. ``signoff extract`` merged the four parallel q_core and the four parallel q_amp into one Nx = 4 device each, so the extracted netlist drew one mismatch sample where the layout has four, and those two devices led the contributions.
     - Each q_core now has its own r_core and its own node, and drives one q_delta (see the cml_bias description in the cell documentation). The four pairs stay four devices in the extracted netlist, and nothing else in the circuit changed.
     - the bias_swing_sigma row and the three locked mismatch rows
     - met, 1.95 % at tt and 2.39 % at ss in ``signoff run signoff/cml.toml`` at this state
   * - 3.3
     - The split core made the step bench's transient at tt and 125 °C crawl with every node at rest. In ``signoff run signoff/cml.toml`` that run had used 17 minutes of CPU when we stopped it, and a rerun of its deck with 2 ps steps reached 0.6 ns of simulated time in about three minutes. Runs without rshunt, with KLU, or without the attofarad couplings between the n1 nodes went through, so the fault lies in the pivoting of ngspice's Sparse 1.3.
     - ``signoff/cml.toml`` sets ``pivrel=1e-2`` beside ``rshunt=1e12`` for every simulation. The earlier cml_bias gives the same step figure to the last printed digit with it, and so does the swing bench at ss. An absolute threshold (``pivtol=1e-10``) freed the step bench but broke the swing bench's operating point at ss, so we did not keep it.
     - the step and swing benches in every sign-off run
     - met, every bench ran to its end in ``signoff run signoff/cml.toml`` at this state

   * - 3.4
     - cml_dff_1's swing was read before its levels settled. The swing bench read Q and Q_N at the end of a 300 ps transient after one clock edge. In hand runs of that deck at tt, 25 °C and 3.30 V, kept outside the repository, Q_N was still 0.74 mV from its level at 1 ns and moving by about 0.4 mV per 100 ps as the devices heated, and the swing read 380.09 mV against 378.77 mV at DC.
     - The bench reads every level at DC, at the last point of a DC sweep that raises CK from low to high, so that the master keeps the state that D gave it and the slave passes it to Q. An operating point with CK high, held in the state by a nodeset, lost it at tt, 125 °C and 3.135 V, where ngspice falls back to gmin stepping, and so did a sweep in one step. Ten steps kept it at every point of the sweep and in every sample at tt and ss. The flip-flop's swing now agrees with cml_buf_1's, whose load and tail are the same (378.77 mV against 378.79 mV at tt, 25 °C and 3.30 V). Its largest swing over the sweep moved from 388.5 mV to 386.2 mV, and a swing run takes about 1.5 s in place of 3.9 s on one core.
     - the swing, swing_margin and swing_balance rows and their mismatch rows
     - met, in ``signoff run signoff/cml.toml`` at this state
   * - 3.5
     - A slow input edge may push a buffer's input pair past 420 mV. A random probe (seed 20261221, DR-33) drove cml_buf_1 from an ideal A-level source with 20 ps edges at 5 GHz and found 427.3 mV at tt, 55 °C and 3.376 V, 404.4 mV with 10 ps edges and 416.5 mV behind a cml_buf_1. The headroom bench drove every measured cell from our own cells only.
     - The headroom bench now also measures its drive buffer, which takes the ideal A-level pulses with 20 ps edges at 5 GHz and drives the measured buffer. At the sweep's points it reaches 385.7 mV (q_a at ss, 125 °C, 3.465 V), under the measured buffer behind it (398.8 mV there). At the probe's own point (``signoff sim signoff/cml.toml headroom --corner tt --at temp=55 --at vdd=3.376``) the drive buffer gives 381.0 mV and the buffer behind it 390.4 mV, not 427.3 mV and 416.5 mV. The probe's deck is neither in the repository nor among the shared studies, so we have not found what differs.
     - the forward_vbc row, on the drive buffer's devices
     - met at the sweep's points; the probe's figure stays unexplained
   * - 3.6
     - The characteriser's transient operating point failed at ss on the redrawn cml_dff_1 (every node NaN in ``ss_cml_dff_1_settled_rise``), as the step bench's had before case 3.3. Its decks set ``rshunt=1e12`` but not signoff's ``pivrel=1e-2``.
     - The characteriser now takes its options from the ``[spice]`` table of ``signoff/cml.toml``, so it pivots as signoff's own runs do. The same deck with ``pivrel=1e-2`` ran to its end.
     - ``tests/test_characterise.py`` (the options and a configuration without them), and ``make lib`` in every CI run
     - met
   * - 3.7
     - With cml_bias's wiring widened, signoff's arcs check took 256 s on two cores, against 50 s before (``signoff run signoff/cml.toml --only arcs`` in clean clones of 1e152f7 and of 98c2fc1). Each of the three arc decks of cml_dff_1 at ss, 125 °C lost its transient operating point under KLU, and signoff ran it again with Sparse. In the same CI run the logic and spec checks took about twice their former spans (329 s and 857 s, against 137 s to 179 s and 393 s to 480 s); we did not look into their runs one by one. The two cml_bias extractions hold the same devices on the same nets. In copies of one deck, the new extraction converged with its capacitors to the rails alone and failed with its coupling capacitors between signal nets, which change KLU's ordering.
     - ``signoff/cml.toml`` gives every simulation 500 DC iterations (``itl1=500``) beside rshunt and pivrel. In a copy of the deck that alone let every operating point converge, while more gmin or source steps did not. The Liberty is the same to the last printed digit with it (``make lib`` at this state), and the arcs check takes 107 s with no second run.
     - the check times of each CI run (section CI time)
     - met
   * - 3.8
     - The supply-step figure named no edge. It holds for a 10 ns ramp; 100 ps edges move VB past 20 mV (reported, not rerun here).
     - The bias table names the 10 ns edge and states the fast case.
     - supply_step
     - documented

Cases from reading the layouts
------------------------------

These cases were found by reading the drawn layouts and working the currents by hand, without a check that computes them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 18 12

   * - Case
     - Failing case
     - What we did
     - Covered by
     - State
   * - 4.1
     - A trunk's Via1 pad is as wide as the trunk, and the rest of an HBT bar (0.24 µm of Metal1) or of a resistor head (0.3 µm) carries its share of the current along itself. In cml_bias the follower's collector reaches its trunk through 1.9 µm of its 0.24 µm bar extended, carrying the follower's 0.94 mA at tt with 32 x1 tails on VB (a study deck kept outside the repository, on the extracted cells): 3.9 mA/µm, against the kit's 1 mA/µm for Metal1 and our half of it. The first draft of cml_ef_1 did the same with 0.7 mA at both ends of its level net. In the 3 µm heads of cml_buf_1's loads and r_tail and of cml_ef_1's r_source, a 1.0 µm trunk leaves about a third of the head on each side, which carries up to 0.78 mA/µm.
     - The wiring check (``make wiring``, see Wiring current in the cell documentation) computes every drawn piece's current from the operating points of 32 states and the drawn widths. Its first run listed 84 pieces over half the kit's limit: cml_bias's follower bar at 4.0 mA/µm (0.96 mA through 0.24 µm at tt, 125 °C, 3.135 V, the figure of this case), the 3 µm heads and the HBT bars beside off-centre trunks at up to 2.9 mA/µm, cml_dff_1's degeneration link at 2.3 mA/µm, cml_term_100's centre-tap link at 13.3 mA/µm, and most of cml_bias's amplifier wiring, which carries up to 1.43 mA. Each bar now grows Metal1 for the share of its current that runs along it, links and straps have their own widths, the termination's trunks cover its heads, and cml_bias's trunks and buses are sized for its currents.
     - ``make wiring`` in ``make test``, and ``tests/test_wiring.py``
     - met. The worst piece is cml_bias's VB bus at 0.96 mA/µm of Metal3 against 1 mA/µm, and the worst cut 0.179 mA against 0.2 mA

Cases from the flip-flop
------------------------

These cases came from cml_dff_1's benches and characterisation, on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 18 12

   * - Case
     - Failing case
     - What we did
     - Covered by
     - State
   * - 5.1
     - The master's data pair reaches 438.0 mV of forward Vbc at ss, 125 °C and 3.465 V, and more than 420 mV at every point of the sweep, when a D edge from a cml_buf_1 arrives just after CK rises. When the master's hold pair turns on, its common node, which floated up by about 0.2 V while the pair was off, falls and pulls both outputs 40 mV to 80 mV down through the hold transistors' Cbe. At the same moment the driving buffer lifts D_N 20 mV to 27 mV above VCC as D begins to rise, through its own pair's Cbc. The plan's study gave the data pair 420 mV to 427 mV with D from a buffer (DR-20). The slave's data pair, whose inputs are the master's outputs, reaches 410.9 mV.
     - The plan's study of this case (the shared studies, "cml_dff_1 forward Vbc") found that only the master's own swing moves its data pair enough, at about 0.7 mV per ohm taken off both master loads; the keep-alive, more neutralisation, base resistors and emitter degeneration did less or made it worse. The master's outputs drive only the slave's data pair, so their swing may fall as far as that pair's swing rule allows in every mismatch sample. We shortened the master's two loads from l = 6.03 µm (545 Ω) to 5.57 µm (505 Ω) and left the slave as it was. A first choice of 510 Ω gave 417.1 mV with the whole window of phases (``signoff sim signoff/cml.toml headroom`` on that layout), so we took 505 Ω, which shares the room between the two limits. The swing bench now reads the master's outputs, and two rows of our own, master_swing_margin over the sweep and master_swing_margin_mismatch in 30 samples at tt and ss, hold them above the rule of the slave's data pair at the flip-flop's larger tail current. With 505 Ω (``signoff run signoff/cml.toml`` at this state, with D through three buffers, case 5.4) the master's data pair reaches 409.6 mV at ss, 125 °C and 3.465 V, and the cell's other pairs 412.4 mV (the slave's hold pair) and 411.3 mV (the slave's data pair) there. The master's swing is 24.3 mV over the rule at least over the sweep and 14.1 mV in the worst sample (ss, sample 23: 342.8 mV against 328.7 mV). The lower loads took 1.4 ps off the setup tables at both corners (``make lib`` when they changed). With the input capacitors of case 5.5 the flip-flop toggles at 26.6 GHz at tt and 20.3 GHz at ss (``make datasheet`` at this state).
     - the forward_vbc, master_swing_margin and master_swing_margin_mismatch rows
     - met
   * - 5.2
     - Clock-to-Q depends on how long the switched-off pairs have floated. Hand runs of a copy of the characteriser's deck, kept outside the repository (tt, 8 ps clock transition, 2 fF, Q falling), with the measured edge moved gave 10.9 ps with D settled for 85 ps, 12.1 ps for 285 ps, 12.7 ps for 885 ps and 13.5 ps for 2.9 ns. The first tables, taken 85 ps after the D edge, were up to 16 % faster than signoff's arcs check, which settles longer.
     - The characteriser measures clock-to-Q with D settled for 2 ns. In a design clocked at the rates the cell is meant for, its clock-to-Q is shorter than the tables say.
     - the arcs check
     - met, every arcs item of cml_dff_1 passes in ``signoff run signoff/cml.toml`` at this state
   * - 5.3
     - The flip-flop's searches took 320 transients at each corner, most of the characterisation's time. Each of the 40 searches ran both ends of its whole range, took its push-out reference at the passing end (30 ps of setup), and halved the range six times.
     - Every search is now held to a settled run, the same sequence with D at its new level 75 ps before the clock edge, one for each CK transition and bit. The roots halve their whole range six times without running its ends, and every other search halves a bracket around a fixed neighbour's result three or four times, at the same resolution (see the cell documentation, Timing views). A corner takes 158 transients, and a search starts only when its neighbour has finished, so the tables do not depend on the number of workers. Against the settled reference the setup tables rose by 1.4 ps to 2.8 ps at tt and by 3.8 ps to 5.6 ps at ss, as DR-29 found (``make lib`` at 7b530e1 against the Liberty of cbdaeac). The hold tables moved by at most one step of the search (0.63 ps). The least high pulse stayed and the least low pulse fell by 0.73 ps at tt and 1.46 ps at ss, because its D edge now comes when the other searches' does, 75 ps before the clock edge. Clock-to-Q, whose runs now leave the 2 ns of settling to ngspice's error control, moved by 0.07 ps at most.
     - ``tests/test_flip_flop.py`` (a threshold on a tried offset and just past it, brackets from either side, searches that see only passes or only fails, the plan's transient count), and the arcs check
     - met. Every arcs item of cml_dff_1 passes with the new tables in ``signoff run signoff/cml.toml`` at this state
   * - 5.4
     - A cml_buf_1 driving only cml_ef_1 undershoots after 20 ps edges, to 441.1 mV (headroom bench, e87460f).
     - The bench reads every HBT, and cml_ef_1 has 2.2 fF across its inputs.
     - forward_vbc, forward_vbc_inside
     - met, 388.4 mV (``signoff run``, this state)
   * - 5.5
     - The cml_buf_1 on cml_dff_1's D reaches 423.7 mV (ss, −40 °C, hand run) once VB carries 32 tails and 2 pF.
     - The bench loads VB so; D and D_N get 6.2 fF to VCC.
     - forward_vbc, forward_vbc_inside
     - met, 417.5 mV (``signoff run``, this state)

CI time
-------

CI runs ``.ci/run`` whole on every landing, and our budget is 45 minutes of wall time on two cores. The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of 379ed98 beside the shared folder, with an empty HOME and CI=true, with nothing else running on the machine. signoff runs its checks side by side, so their spans overlap, and a bench's span runs from the start of its first run to the end of its last.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - venv, the Python packages
     - 70
   * - views: netlists, layouts, wire lists and LEF
     - 9
   * - lib: extraction, characterisation at tt and ss, and Verilog
     - 397
   * - test: pytest, 574 tests
     - 296
   * - test: ``make wiring``
     - 88
   * - test: ``signoff run signoff/cml.toml``
     - 720
   * - the whole run
     - 1596

.. list-table::
   :header-rows: 1

   * - signoff check
     - Span (s)
   * - lock, original, lef, rebuilt, liberty
     - 3 at most
   * - pex and lvs
     - 24
   * - drc
     - 29
   * - faults
     - 31
   * - abutment
     - 87
   * - arcs
     - 204
   * - logic
     - 261
   * - spec
     - 690

.. list-table::
   :header-rows: 1

   * - spec bench
     - Runs
     - Span (s)
   * - swing
     - 80
     - 360
   * - bias
     - 78
     - 197
   * - headroom
     - 8
     - 196
   * - ringing
     - 2
     - 78
   * - delay
     - 2
     - 39
   * - startup
     - 8
     - 35
   * - step
     - 4
     - 22
   * - loop
     - 8
     - 15
   * - termination
     - 2
     - 4

The run took 1596 s against 843 s for 7b530e1. The same flow on a clean clone of 1e152f7, 50 minutes earlier on the same machine, took 1521 s with its venv, views and pytest steps at 50 s, 7 s and 213 s, so the machine's speed moved by a factor of 1.2 to 1.4 between the two runs, and a single run's seconds carry that much doubt. Of the growth, the headroom bench's transient is 1.48 times as long (a whole cycle of phases, DR-37), the wiring check is new, and signoff's checks share the two cores with longer runs, which stretches every span. Run alone on two cores, the arcs check took 107 s, and one swing run at tt took the same time on this change's netlists as on those of 98c2fc1 (37 s and 39 s for the nine points of the sweep on one core), so the cells themselves did not make the simulations slower (case 3.7 gives the one exception we found).

In a run of the tests alone on two cores of the same clone (``pytest --durations=8``, 236 s), the slowest are the comparison of the bias benches with 31 load instances (78 s), the headroom bench's hand check (41 s) and the wiring check's operating points at one point (15 s). The slowest single runs of the sign-off above are the headroom bench's (up to 57 s, at tt, 125 °C and 3.135 V) and the ringing bench's (53 s at each corner), each sharing the two cores with other runs.

The complete set adds two gates, a second flip-flop, the divider with its rate search, the input cell, the fillers, the routed block and the demonstrator. We projected each part from the run of 7b530e1, in which signoff took 429 s for 1260 s of runs side by side: a figure for a check inside signoff takes the run time of the like cell's runs and scales it by 0.34. The parts are not yet projected again from the run above.

.. list-table::
   :header-rows: 1

   * - Part
     - Seconds on two cores
     - Basis
   * - the run above, five cells
     - 1596
     - measured
   * - cml_and2_1 and cml_xor2_1
     - 200
     - each: 40 s of characterisation, twice cml_buf_1's for two input pairs; 25 s of arcs, leakage and logic, twice cml_buf_1's share; 25 s more in the swing and headroom benches, whose decks grow by about a fifth; 10 s of drc, lvs, pex and abutment
   * - cml_e2cl_dff_1
     - 290
     - 187 s of characterisation, as cml_dff_1; 35 s of its checks, as cml_dff_1's; 55 s in the swing and headroom benches; 10 s of layout checks
   * - cml_div2_2 and its rate search
     - 300
     - 50 s of characterisation (clock-to-Q only, no constraint search); 90 s of checks and bench growth; 160 s for a search of 8 steps at tt and ss, each a transient of about 20 s on one core, as long as a headroom run
   * - cml_in_cmos and the cmos_input bench
     - 100
     - 20 s of characterisation, 40 s of checks and bench growth, 40 s for 16 short transients (two corners, two temperatures, two VCC, two vdd_core)
   * - cml_fill_N
     - 20
     - layout checks and abutment only
   * - the routed block
     - 400
     - 330 s for OpenROAD-flow-scripts on the platform's gcd design on two cores (Verilog to GDS, a run kept outside the repository), and about 70 s for signoff's DRC and LVS of the block
   * - the demonstrator
     - 600
     - its extraction and layout checks, about 120 s; its divide-by-4 search at tt, ss and ff, 8 steps each of a transient of about 40 s on one core with about a dozen extracted cells, 480 s
   * - the complete set
     - about 3500
     -

The projection passes the 2700 s that the plan allows by about 800 s, and its two largest parts, the routed block and the demonstrator's search, are estimates and not runs. The demonstrator's search at ss and ff can take its bracket from the result at tt, as the flip-flop's bit 0 takes bit 1's, which would save about 160 s, and the divider's search at ss the same way about 50 s. The rest of the gap needs a cheaper headroom bench or spec check, which DR-38 keeps open.
