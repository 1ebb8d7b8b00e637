CONFIG := signoff/kindly_load.toml
DRAWN := signoff/kindly_load_drawn.toml
VENV := build/venv
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
JOBS ?= 4
BIAS_CYCLES ?= 40

.PHONY: all venv unit sim layout cosim signoff drawn schematic-rows test crossings sketch plots clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

unit: venv
	$(PYTHON) -m pytest -q tests

# Main job: the follower from power-up at the typical corner, at every load
sim: venv
	signoff sim $(CONFIG) follow --corner typical

# The core's GDS, drawn by a klayout.db script
layout:
	$(PYTHON_EXE) layout/kindly_load.py

# The control logic for d_cosim in the wake-up bench. It is always rebuilt, because BIAS_CYCLES
# can change from one call to the next.
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -P kindly_load_ctrl.BIAS_CYCLES=$(BIAS_CYCLES) -o build/cosim/kindly_load_ctrl.vvp rtl/kindly_load_ctrl.sv

signoff: venv layout cosim
	signoff run $(CONFIG)

drawn: venv layout
	signoff run $(DRAWN)

# The specification gives offset and noise on the schematic, but signoff run takes every row of a
# configuration on its configured (extracted) netlist, so both also run here on the schematic.
schematic-rows: venv
	signoff sim $(CONFIG) offset --schematic --corner typical,slow_cold,fast_hot --out build/schematic_rows/offset
	signoff sim $(CONFIG) noise --schematic --corner typical --out build/schematic_rows/noise

test: unit drawn signoff schematic-rows

# Each block bench once at the crossing corners, outside CI
crossings: venv cosim
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# The nodal small-signal sketch's margins at each corner, from transistor operating points
sketch: venv
	$(PYTHON) tools/sketch_params.py

plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
