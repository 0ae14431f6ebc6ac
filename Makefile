# Edrix: every view of every cell from source, then the tests and sign-off
CELLS := cml_buf_1 cml_bias
PYTHON312 ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) python3.12)
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
VIEWS := --netlist $(BUILD)/netlist --gds $(BUILD)/gds --lef $(BUILD)/lef
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv netlists gds lef views update test pytest signoff clean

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
