CONFIG := signoff/kindly_load.toml
DRAWN := signoff/kindly_load_drawn.toml
VENV := build/venv
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
JOBS ?= 4
BIAS_CYCLES ?= 40

.PHONY: all venv unit sim layout model cosim signoff drawn schematic-rows logic flow test crossings sketch sweep load-sweep follower-loop plots clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

unit: venv
	$(PYTHON) -m pytest -q tests

# Main job: the follower from power-up at the typical corner, at every load
sim: venv layout
	signoff sim $(CONFIG) follow --corner typical

# The core's GDS, drawn by a klayout.db script
layout:
	$(PYTHON_EXE) layout/kindly_load.py

# The follower's Verilog-A model, compiled for ngspice
model: build/model/kindly_load.osdi

build/model/kindly_load.osdi: model/kindly_load.va
	mkdir -p build/model
	openvaf $< -o $@


# The control logic for d_cosim in the wake-up bench. It is always rebuilt, because BIAS_CYCLES
# can change from one call to the next.
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -P kindly_load_ctrl.BIAS_CYCLES=$(BIAS_CYCLES) -o build/cosim/kindly_load_ctrl.vvp rtl/kindly_load_ctrl.sv

signoff: venv layout model cosim
	signoff run $(CONFIG)

drawn: venv layout
	signoff run $(DRAWN)

# The specification gives offset and noise on the schematic, but signoff run takes every row of a
# configuration on its configured (extracted) netlist, so both also run here on the schematic.
schematic-rows: venv
	signoff sim $(CONFIG) offset --schematic --corner typical,slow_cold,fast_hot --out build/schematic_rows/offset
	signoff sim $(CONFIG) noise --schematic --corner typical --out build/schematic_rows/noise

# Logic bench, reset test and OpenROAD flow
logic: venv
	signoff sim $(CONFIG) logic --out build/sim/logic

flow: venv
	signoff sim $(CONFIG) flow --out build/sim/flow

test: unit drawn signoff schematic-rows

# Each block bench once at the crossing corners, outside CI
crossings: venv layout model cosim
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# The nodal small-signal sketch's margins at each corner, from transistor operating points
sketch: venv
	$(PYTHON) tools/sketch_params.py

# The model's margins over 60 loads at each corner beside the extracted core's six, outside CI
sweep: venv model layout
	$(PYTHON) tools/model_sweep.py --jobs 2

# Follower margins over DC load current at every load and corner, outside CI
load-sweep: venv layout
	$(PYTHON) tools/load_sweep.py --jobs $(JOBS)

# The vq follower's own loop, opened at the Ms gate, on the extracted core, outside CI
follower-loop: venv layout
	$(PYTHON) tools/follower_loop.py --jobs 2

# The curves come from the run folders of the last make signoff, which is run first when there are none
plots: venv layout build/signoff/kindly_load/spec/values.csv
	$(PYTHON) doc/plots.py

build/signoff/kindly_load/spec/values.csv:
	$(MAKE) signoff

clean:
	rm -rf build
