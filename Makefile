# Edrix: every view of every cell from source, then the tests and sign-off
CELLS := cml_buf_1 cml_ef_1 cml_term_100 cml_dff_1 cml_bias
LOGIC_CELLS := cml_buf_1 cml_ef_1 cml_dff_1
PYTHON312 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) python3.12)
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
VIEWS := --netlist $(BUILD)/netlist --gds $(BUILD)/gds --lef $(BUILD)/lef
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif

.PHONY: all venv netlists gds lef views extract lib verilog update test pytest wiring signoff review density dryplace second-extraction datasheet clean

all: views lib verilog

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON312) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: venv
	$(PYTHON) -m edrix.build netlist $(VIEWS) $(CELLS)

gds: netlists
	$(PYTHON) -m edrix.build gds $(VIEWS) $(CELLS)

lef: gds
	$(PYTHON) -m edrix.build lef $(VIEWS) $(CELLS)

views: lef

extract: views
	signoff extract signoff/cml.toml $(CELLS)

# Liberty at every corner of the specification, characterised on the extracted netlists
lib: extract
	$(PYTHON) -m edrix.characterise --lib $(BUILD)/lib $(CELLS)

# Verilog from the committed typical Liberty, so that [[rebuilt]] can hold it exactly
verilog: venv
	$(PYTHON) -m edrix.verilog lib/edrix_cml_tt.lib $(BUILD)/verilog $(LOGIC_CELLS)

# copy the rebuilt views over the committed ones
update: views lib
	cp $(BUILD)/netlist/*.spice netlist/
	cp $(BUILD)/lef/*.lef lef/
	mkdir -p lib
	cp $(BUILD)/lib/*.lib lib/
	$(MAKE) verilog
	cp $(BUILD)/verilog/*.v verilog/

pytest: venv
	$(PYTHON) -m pytest -q tests

# each cell's worst wire and via current against half the kit's limits, from the wire lists that the
# layouts were drawn with and the operating currents of the netlists that signoff extract wrote
wiring: views
	$(PYTHON) -m edrix.wiring --wires $(BUILD)/gds --netlist $(BUILD)/netlist --extracted $(BUILD)/extracted \
	  --out $(BUILD)/wiring $(CELLS)

signoff: views
	signoff run signoff/cml.toml

test: pytest wiring signoff

clean:
	rm -rf $(BUILD)

# doc/datasheet.rst from the swing, bias and delay benches, the toggle-rate searches and the kit's Liberty;
# plots in build/doc. Both corners run in one signoff sim, because each run empties its folder.
datasheet: extract
	signoff sim signoff/cml.toml swing -j 2 --samples 0
	signoff sim signoff/cml.toml bias -j 2 --samples 0
	signoff sim signoff/cml.toml delay -j 2
	signoff sim signoff/cml.toml ringing -j 2
	signoff sim signoff/cml.toml termination -j 2
	$(PYTHON) -m edrix.toggle_rate
	$(PYTHON) -m edrix.flip_flop_rate
	$(PYTHON) -m edrix.datasheet

# design-review cases that are run by hand, not in CI
review: venv
	mkdir -p $(BUILD)/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/review/
	cd $(BUILD)/review && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/review/naive_bias.sp | grep '^naive'

# cml_buf_1 extracted at 0.6, 0.7 and 0.8 mA per emitter, with VB from the extracted cml_bias
density: extract
	$(PYTHON) review/current_density.py --extracted $(BUILD)/extracted/cml_buf_1.spice \
	  --bias $(BUILD)/extracted/cml_bias.spice --out $(BUILD)/study

# cml_dff_1's devices on the template, checked by the kit's DRC deck alone
dryplace: venv
	$(PYTHON) -m edrix.dryplace $(BUILD)/dryplace
	cd $(BUILD)/dryplace && klayout -b -r $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
	  -rd input=$$PWD/cml_dff_1.gds -rd report=$$PWD/drc.lyrdb -rd topcell=cml_dff_1 -rd run_mode=flat \
	  -rd thr=2 -rd log=/dev/null > drc.out 2>&1
	test -s $(BUILD)/dryplace/drc.lyrdb
	@echo "cml_dff_1 dry placement: $$(grep -c '<item>' $(BUILD)/dryplace/drc.lyrdb) DRC violations"

# cml_buf_1 extracted again by klayout-pex's 2.5D engine, and the delay bench run on both extractions.
# klayout-pex needs protobuf 6 or later and vlsir needs 4, so it gets its own venv in build/.
PEX_VENV := $(BUILD)/pex/venv

$(PEX_VENV)/installed:
	$(PYTHON312) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check klayout==0.30.12 klayout-pex==0.6.12
	touch $@

second-extraction: extract $(PEX_VENV)/installed
	signoff sim signoff/cml.toml delay -j 2
	$(PYTHON) review/second_extraction.py --kpex $(PEX_VENV)/bin/kpex --gds $(BUILD)/gds/cml_buf_1.gds \
	  --schematic netlist/cml_buf_1.spice --runs $(BUILD)/signoff/cml.sim.delay/spec/delay --out $(BUILD)/pex
