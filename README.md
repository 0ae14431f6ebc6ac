# Edrix

Edrix is a SiGe current-mode logic (CML) cell library for the IHP SG13G2 process. Its cells carry the fast part of an optical-link chip (clock dividers, retiming latches, serialisers) at rates where the kit's 1.2 V CMOS cells cannot follow. Every cell sits on one row template, `cml_site` (0.48 µm by 22.68 µm), between a VEE rail at the bottom and a VCC rail at the top, with the tail bias VB on one Metal3 track.

The cells are built from source. Each cell is a Python module in `edrix/cells/` that gives its circuit as an hdl21 netlist and its layout as a stick diagram. The build writes the netlist, draws the layout with the kit's SG13_dev PCells through klayout.db, and reads the LEF abstract back from the drawn layout.

| Cell | Function | Pins |
|---|---|---|
| cml_buf_1 | buffer, Y = A, at 0.7 mA | A A_N Y Y_N VB VCC VEE |
| cml_ef_1 | emitter-follower level shifter, A level in, B level out, at 0.7 mA a side | A A_N Y Y_N VB VCC VEE |
| cml_dff_1 | series-gated master-slave flip-flop, Q takes D at the rising edge of CK, 0.7 mA a latch | D D_N CK CK_N Q Q_N VB VCC VEE |
| cml_term_100 | 100 Ω differential termination, its centre tap decoupled to VEE | P N CT VCC VEE |
| cml_bias | tail bias for a row | VB VCC VEE |

## Commands

    make          # builds every view of every cell into build/
    make test     # the project's tests, the wiring check and a whole signoff run

`make` draws the cells, extracts them with `signoff extract`, characterises them into `build/lib/`, and writes their Verilog into `build/verilog/` from the committed typical Liberty. `make update` copies the rebuilt netlists, LEFs and Liberty files over the committed ones in `netlist/`, `lef/` and `lib/`, and writes `verilog/` from the new typical Liberty. `make wiring` checks every wire and via inside each cell against half the kit's current limits (see doc/cells.rst, Wiring current). CI runs `.ci/run`, which builds everything and then runs `make test`. More targets are run by hand: `make datasheet` writes doc/datasheet.rst from the benches, the toggle-rate searches of the buffer chain and the flip-flop, and the kit's Liberty, `make second-extraction` checks the delay of cml_buf_1 against a klayout-pex extraction, `make dryplace` places cml_dff_1's devices on the template and runs the kit's DRC deck on them, `make density` runs the current-density study on the extracted cml_buf_1 (see doc/cells.rst), and `make review` runs the design-review cases in `review/`.

## Tools

The build needs Python 3.12 (the Makefile makes its own venv in `.venv/` from `requirements.txt`), ngspice, and the IHP SG13G2 kit under `$PDK_ROOT`.

Sign-off is the `signoff` command, configured in `signoff/cml.toml`. Only a last line that reads SIGNOFF PASS means that the library is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also lists every cell, row and tool of the plan that is not built yet.

The specification's corners and rows are locked. `signoff/cml.limits.toml` holds the library's and `signoff/demo.limits.toml` the demonstrator's, and `signoff/cml.toml` includes the first. They are equal copies of the project's lock, and `signoff lock` (part of every run) compares them with it. We never edit them. A changed specification arrives as a new lock, which we copy in whole. The benches, cells and faults follow the implementation and stay in `signoff/cml.toml`.

## Layout

| Folder | Contents |
|---|---|
| edrix/ | template, netlister, stick-diagram step, LEF writer, cells |
| netlist/ | committed schematic netlists, written by the netlister |
| lef/ | committed cell and site LEF, read from the drawn layouts |
| lib/ | Liberty at tt and ss, written by our characteriser on the extracted netlists |
| verilog/ | functional models, with specify delays from the typical Liberty |
| benches/ | ngspice benches that signoff runs over the corners |
| signoff/ | the signoff configuration, the locked specification and the pending list |
| doc/ | the template, the cells and the design review |
| review/ | ngspice decks for design-review cases |
| tests/ | the project's own tests; tests/cases holds inputs we wrote |
