Row template
============

Every Edrix cell is a row cell on our own site, ``cml_site``. The site is 0.48 µm wide, which is the Metal2 pitch, and 22.68 µm high, which is 54 Metal1 tracks of 0.42 µm. A cell is a whole number of sites wide. The numbers below live in ``edrix/template.py``, and the layout step, the LEF writer and the tests all read them from there.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Layer
     - Where
   * - Boundary
     - prBoundary (189/4)
     - 0 to the cell width, 0 to 22.68 µm, the LEF SIZE box
   * - VEE rail
     - Metal1 and Metal2
     - a 2.0 µm band centred on y = 0, across the full width
   * - VCC rail
     - Metal1 and Metal2
     - a 2.0 µm band centred on y = 22.68 µm, across the full width
   * - Rail vias
     - Via1
     - one column per site at x = 0.24 + 0.48k µm, rows 0.24 µm and 0.72 µm either side of the boundary line
   * - Substrate ties
     - Activ, pSD, Cont
     - a ptap strip along VEE, 0.72 µm high and centred on y = 0, kept 0.36 µm off both sides of the cell, with a contact on every site but the outer two
   * - Bias rail VB
     - Metal3
     - one 0.2 µm track at y = 2.31 µm (Metal1 track 5), across the full width

The rail bands and the ptap strip are symmetric about the boundary line and every rail via sits on the site grid, so a row flipped onto ours puts its shapes exactly on top of our own. The pSD of the ptap strip encloses its Activ by 0.2 µm, because the strip merges with the substrate rings of the lower HBT tier and the kit's deck then treats it as an npn substrate tie. A cell without a VB port, such as cml_term_100, draws no bias rail, because a labelled rail there would be a net that its schematic lacks. Its neighbours' VB rails end at its sides, so it stands at the end of a row.

Tracks
------

Metal1, Metal3 and Metal5 run horizontally at y = 0.21 + 0.42k µm. Metal2 and Metal4 run vertically at x = 0.24 + 0.48k µm. Every signal pin is a vertical Metal2 wire on a Metal2 track, so a router reaches it from any Metal3 track that crosses it.

Tiers
-----

The height holds two HBT tiers and a resistor tier.

.. list-table::
   :header-rows: 1

   * - Tier
     - PCell origin or lower edge
     - Used for
   * - hbt0
     - y = 3.45 µm
     - tails, level diodes, clock pairs
   * - hbt1
     - y = 10.16 µm (6.71 µm above hbt0)
     - switching, data and hold pairs
   * - res
     - box from y = 14.4 µm
     - load resistors, hanging from VCC

Wires are sized for the DC current they carry at half the specification's limits (1 mA/µm on Metal1, 2 mA/µm on Metal2 to Metal5, 0.4 mA per via). A stick gives each trunk its width and the number of Via1 cuts it needs at every bar or resistor head, and the layout step grows the Metal1 under the trunk, away from a resistor's body, until the cuts fit. It refuses a trunk whose cuts would need more than 1 µm of growth.

An npn13G2 PCell is 7.11 µm tall at any Nx. The lower tier is placed so that the base bar of every tail (1.14 µm below the PCell's origin) lies on the VB rail's track, and the bias strap is then a Via1 and Via2 stack straight down from the rail. The tiers stand 6.71 µm apart. Side by side PCells of Nx = 1 stand 6.3 µm apart in cml_buf_1, at which their substrate rings just merge, and cml_bias packs them at 6.24 µm (11.52 µm from an Nx = 4 PCell) so that every emitter's centre lies on a Metal2 track. Degeneration resistors sit in the lower tier beside the tail, at least 0.31 µm from its pSD.

Dry placement of cml_dff_1
--------------------------

Before a second cell was drawn we placed every device of cml_dff_1 on the template without signal wires. Each latch is series-gated, with its devices placed as below. ``make dryplace`` draws it into build/dryplace/cml_dff_1.gds, with the loads strapped to VCC, and runs the kit's KLayout DRC deck (``ihp-sg13g2.drc``, flat) on that file alone.

.. list-table::
   :header-rows: 1

   * - Devices in each latch
     - Device
     - Tier
   * - q_data, q_data_n, q_hold, q_hold_n
     - npn13G2, Nx = 1
     - hbt1
   * - q_clock, q_clock_n, q_tail
     - npn13G2, Nx = 1
     - hbt0
   * - r_tail_1, r_tail_2 in series
     - rppd, TAIL_W of cml_buf_1 and half its TAIL_L (3.0 µm by 3.58 µm)
     - hbt0, beside q_tail
   * - r_load, r_load_n
     - rppd, LOAD_W by LOAD_L of cml_buf_1 (3.0 µm by 6.03 µm)
     - res, over the data pair's collectors

The resistor sizes are read from cml_buf_1's constants, so the dry placement follows the buffer's sizing. The buffer's r_tail (7.16 µm long) would reach the upper tier if an HBT stood above it, as one does in the latch, so the latch folds its degeneration into two segments side by side. Side by side the PCells stand 6.3 µm apart, as in cml_buf_1. The lower tier with the two segments is 26.72 µm long and sets the width. The devices are centred, which keeps every pSD at least 0.16 µm inside the boundary like the ptap strip.

The 22 devices fit in the 22.68 µm height in a cell 54.24 µm wide (113 sites), and the deck reports no violation (``make dryplace``). The height therefore stays at 22.68 µm. The placement leaves the space between the tiers and beside each emitter for the Metal2 trunks, as in cml_buf_1.

The drawn cell keeps the two tiers and the height but not every detail of this placement. It stands its columns 6.24 µm apart, so that every column's centre lies on a Metal2 track, puts the two degeneration segments under the hold pair 0.42 µm apart, because signoff's DRC flags the SalBlock rule (Sal.b) at the dry placement's 0.31 µm, and adds the neutralising capacitors on Metal5 and TopMetal1. It is 54.72 µm wide (114 sites); see the cell documentation.

The latch's stack against the plan
----------------------------------

The plan's headroom table comes from a schematic study of a series-gated x1 latch with its clock from emitter followers at 10 GHz. The headroom bench runs the extracted cml_dff_1 in the same way, with D through three cml_buf_1 and CK from a cml_buf_1 and a cml_ef_1. Its figures below are the largest over the run at the two points of the plan's table (``signoff run signoff/cml.toml`` at this state). The clock-follower row is the cml_ef_1 that drives four clock pairs in the same bench.

.. list-table::
   :header-rows: 1

   * - Device
     - Plan, ss, −40 °C, 3.135 V
     - cml_dff_1
     - Plan, ss, 125 °C, 3.465 V
     - cml_dff_1
   * - Latch tail, Vbc at rest and at the crossing
     - 52 mV and 219 mV
     - 74.8 mV and 264.1 mV
     - −526 mV
     - −465.3 mV
   * - Latch tail, Vce
     - 0.89 V
     - 0.876 V
     - 1.49 V
     - 1.457 V
   * - Latch clock pair, Vce
     - 1.23 V
     - 1.284 V
     - 1.13 V
     - 1.171 V
   * - Latch data pair, Vbc
     - 418 mV
     - 403.1 mV (master), 404.0 mV (slave)
     - 416 mV
     - 411.4 mV (master), 412.8 mV (slave)
   * - Latch hold pair, Vbc
     - 429 mV
     - 368.7 mV (master), 406.2 mV (slave)
     - 425 mV
     - 373.5 mV (master), 412.6 mV (slave)
   * - Clock followers, Vce
     - 1.29 V
     - 1.304 V
     - 1.16 V
     - 1.176 V

The tail and the clock pair sit within about 60 mV of the plan's figures. The hold pairs are lower than the plan's, because of the neutralising capacitors. The master's data pair was higher than the plan's with the buffer's loads, because the bench's D edges also meet the hold pair's turn-on just after CK rises (case 5.1 of the design review), so the master has 505 Ω loads, and its data and hold pairs sit under the plan's figures.
