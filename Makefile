VENV := build/venv
PYTHON := $(VENV)/bin/python
SETUP := $(VENV)/installed

# the tree's own sources, so that a copy with a planted fault builds from its patched code
WELLSIZER ?= PYTHONPATH=src $(PYTHON) -m reusablewellsizer.cli
SIGNOFF ?= signoff

CELLS := dlc6t dlc6t_tile dlc_welldrv dlc_row8 dlc_row8_drv
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all setup skew size sizes calibrate netlist layout cells test pytest signoff mc write clean

all: size netlist layout

# the stamp has no prerequisites, so a copy of the tree with its build folder never installs again
# an existing venv keeps its own interpreter, whichever python3 is on PATH
$(SETUP):
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# again after a change of the dependencies in pyproject.toml
setup:
	rm -f $(SETUP)
	$(MAKE) $(SETUP)

# sizes and the threshold-shift prediction from the committed calibration tables
size: | $(SETUP)
	$(WELLSIZER) size --out build/sizing

# copy the new sizes over the committed ones after a change of the equations or the tables
sizes: size
	cp build/sizing/sizes.json data/sizes.json

# ngspice sweeps of the kit's devices at every corner, committed under data/calibration
calibrate: | $(SETUP)
	$(WELLSIZER) calibrate --out data/calibration

netlist: | $(SETUP)
	$(WELLSIZER) netlist --out build/cells

layout: | $(SETUP)
	$(WELLSIZER) layout --out build/gds

# copy the rebuilt netlists over the committed ones after a change of the generator
cells: netlist
	cp $(addprefix build/cells/,$(addsuffix .spice,$(CELLS))) cells/

pytest: | $(SETUP)
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run signoff/dlc8x8.toml
	$(SIGNOFF) run signoff/dlc6t_skew.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

# the tile alone at the kit's skewed sections and at 0.8 V
skew: all
	$(SIGNOFF) run signoff/dlc6t_skew.toml

# read_snm with 300 mismatch samples at every corner
mc: all
	$(SIGNOFF) sim signoff/dlc8x8.toml snm --samples 300 --corner $(CORNERS)

# write trip of the extracted tile at every corner, at the nominal supply and the low end of the disturb range
write: all
	$(SIGNOFF) sim signoff/dlc8x8.toml write --samples 30 --corner $(CORNERS)
	$(SIGNOFF) sim signoff/dlc8x8.toml write --samples 30 --corner $(CORNERS) --at vdd=0.8

clean:
	rm -rf build/cells build/gds build/signoff build/sizing build/calibrate
