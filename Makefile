# Edrix: every view of every cell from source, then the tests and sign-off
CELLS := cml_buf_1 cml_bias
PYTHON312 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) python3.12)
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
VIEWS := --netlist $(BUILD)/netlist --gds $(BUILD)/gds --lef $(BUILD)/lef
ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif

.PHONY: all venv netlists gds lef views update test pytest signoff review density dryplace clean

all: views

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

# copy the rebuilt netlists and LEFs over the committed ones
update: views
	cp $(BUILD)/netlist/*.spice netlist/
	cp $(BUILD)/lef/*.lef lef/

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run signoff/cml.toml

test: pytest signoff

clean:
	rm -rf $(BUILD)

# design-review cases that are run by hand, not in CI
review: venv
	mkdir -p $(BUILD)/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/review/
	cd $(BUILD)/review && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/review/naive_bias.sp | grep '^naive'

# cml_buf_1 extracted at 0.6, 0.7 and 0.8 mA per emitter, with VB from the extracted cml_bias
density: views
	signoff extract signoff/cml.toml cml_buf_1
	signoff extract signoff/cml.toml cml_bias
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
