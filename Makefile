CONFIG := signoff/kindly_load.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
JOBS ?= 4

.PHONY: all venv unit sim signoff test crossings plots clean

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

signoff: venv
	signoff run $(CONFIG)

test: unit signoff

# Each block bench once at the crossing corners, outside CI
crossings: venv
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

plots: venv
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
