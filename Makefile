PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot

.PHONY: all venv tables test calibrate check ringstart layout layout-png clean

all: tables rtl

include rtl/rtl.mk

venv: $(VENV)/.stamp

$(VENV)/.stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: $(VENV)/.stamp
	$(PYTHON) scripts/tables.py --out build/tables

test: $(VENV)/.stamp
	$(PYTHON) -m pytest -q tests

layout: $(VENV)/.stamp
	$(PYTHON) layout/suntrim_core.py build/gds/suntrim_core.gds

layout-png: layout
	$(PYTHON) layout/plot.py build/gds/suntrim_core.gds doc/suntrim_core.png

# main job: the on-chip search on transistors at the typical corner
calibrate: $(VENV)/.stamp rtl
	signoff sim signoff/suntrim.toml system --corner tt

# ring start from three travelling edges, outside CI
ringstart:
	for corner in $(CORNERS); do signoff sim signoff/suntrim.toml ringstart --corner $$corner || exit 1; done

check: $(VENV)/.stamp tables rtl layout test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
