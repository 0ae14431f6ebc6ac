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

The rail bands and the ptap strip are symmetric about the boundary line and every rail via sits on the site grid, so a row flipped onto ours puts its shapes exactly on top of our own. The pSD of the ptap strip encloses its Activ by 0.2 µm, because the strip merges with the substrate rings of the lower HBT tier and the kit's deck then treats it as an npn substrate tie.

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

An npn13G2 PCell is 7.11 µm tall at any Nx. The lower tier is placed so that the base bar of every tail (1.14 µm below the PCell's origin) lies on the VB rail's track, and the bias strap is then a Via1 and Via2 stack straight down from the rail. The tiers stand 6.71 µm apart and side by side PCells of Nx = 2 stand 8.15 µm apart, at which their substrate rings just merge. Degeneration resistors sit in the lower tier beside the tail, at least 0.31 µm from its pSD.

Dry placement of cml_dff_1
--------------------------

Before a second cell was drawn we placed every device of cml_dff_1 on the template without wires: in each latch the data and hold pairs on hbt1, the clock pair and the tail on hbt0 with the degeneration resistor beside them, and the two loads on the resistor tier, all npn13G2 at Nx = 2. ``make dryplace`` draws it into build/dryplace/cml_dff_1.gds and runs the kit's KLayout DRC deck (``ihp-sg13g2.drc``, flat) on that file alone.

The twenty devices fit in the 22.68 µm height in a cell 67.68 µm wide (two latches of 33.6 µm), and the deck reports no violation (``make dryplace``). The height therefore stays at 22.68 µm. The placement leaves the space between the tiers and beside each device's emitter for the Metal2 trunks, as in cml_buf_1.
