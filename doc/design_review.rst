Design review
=============

The plan was reviewed once before any design work, and a second set of cases came later from a reading of the plan and the specification. This table keeps each finding with its fix and with the test or run that covers it. A finding stays open until that test or run exists in CI and passes.

First review
------------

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
     - A single-level tail sits one Vbe below VCC and sees Vce = 1.85 V at tt and 2.06 V hot at 3.15 V, past breakdown.
     - serious
     - Every tail sits at VCC − 2Vbe. cml_buf_1 has a level diode (q_level, npn13G2 Nx = 2) between its pair and its tail.
     - the headroom bench's Vce row on each cell
     - open, the headroom bench comes with the characterisation
   * - DR-2
     - The VB follower has its collector on VCC and an open base, so it sees about 1.85 V to 2.08 V in the open-base breakdown case.
     - serious
     - cml_bias drops the follower's collector one Vbe through a diode-connected npn13G2, and the follower's base is held by the reference loop.
     - the headroom bench on cml_bias
     - open, the headroom bench comes with the characterisation
   * - DR-3
     - A latch pair at Nx = 2 and 1 mA divides only up to 30 GHz at ss.
     - serious
     - The divider is an x2 cell (2 mA, Nx = 3, RL 190 Ω). Its row is 40 GHz at every corner.
     - the divider rate bench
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
     - demo.toml adds an ff corner (bcs, −40 °C, VCC 3.15 V, vdd_core 1.32 V).
     - ``signoff validate signoff/demo.toml``
     - open, the demonstrator is not built
   * - DR-6
     - The CI budget does not cover a two-core machine.
     - serious
     - 45 minutes of wall time with two cores, measured at each review, with three by three grids.
     - a timed two-core run at each review
     - met at this state: 216 s for ``taskset -c 0,1 bash .ci/run`` on a clean clone, venv install included
   * - DR-7
     - Shared rails carry twice the current that was counted, at a hotter corner than the specification's limits assume.
     - moderate
     - Half the specification's limits, 2.0 µm rail bands on Metal1 and Metal2, straps at most 30 µm apart with at least 30 cuts per level.
     - the current-density check on the routed block
     - open, no routed block yet
   * - DR-8
     - A 450 mV swing lets the upper tier saturate when hot.
     - moderate
     - ΔV and every forward Vbc at or below 420 mV, aiming at 380 mV.
     - the swing and forward-Vbc rows on each gate
     - open, the swing bench comes with the characterisation
   * - DR-9
     - β is nearer 200 than 300, and a long bias rail fed from one end drops too much.
     - moderate
     - Budget β = 200, one bias cell per 300 µm of row or the rail fed from both ends, tail currents along a row within 5 %.
     - the demonstrator's tail agreement row, and the vb_load_step row of signoff/cml.toml (1 to 32 tails on one cml_bias)
     - open, the load step is met (−0.28 % at worst) but the demonstrator is not built
   * - DR-10
     - The platform's tracks miss our pins.
     - moderate
     - Our own track script with Metal2 at x = 0.24 + 0.48k µm, and the pin-access script reads the same tracks.
     - the pin-access script and the routed block
     - open, no routed block yet

Second review
-------------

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
     - The case held. With a replica tail fed from VCC through one rppd (``make review``, review/naive_bias.sp, schematic level at tt) the tail current is 0.92 mA cold at 2.85 V and 1.15 mA hot at 3.15 V, and the swing reaches 426 mV. cml_bias sets the tail current from a bandgap-style loop instead, and the tail-current row runs over −40 °C to 125 °C and VCC 2.85 V to 3.15 V with VB made by cml_bias.
     - the tail_current row of signoff/cml.toml
     - met, 0.923 mA to 1.005 mA
   * - 2.2
     - Start-up and the response to a supply step have no row, so a reference with a zero-current state would pass every bench.
     - The case held for the plan, which had no such row. The start-up bench ramps VCC from 0 V in 1 µs and in 10 ns with every node discharged, and the step bench moves VCC between 2.85 V and 3.15 V in 10 ns, at both temperature extremes.
     - the startup_slow, startup_fast and supply_step rows of signoff/cml.toml
     - met
   * - 2.3
     - The MOS voltage row of cml_in_cmos never sees the 1.32 V CMOS supply.
     - The headroom bench of cml_in_cmos must sweep vdd_core over 1.08 V and 1.32 V apart from VCC and temperature, with the input switching.
     - the cml_in_cmos headroom bench
     - open, cml_in_cmos is not built
