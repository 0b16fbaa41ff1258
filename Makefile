PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_cold ff_hot
CROSSINGS ?= ss_cold_hv_high ss_cold_hv_low ff_hot_lv_low ff_hot_lv_high ss_cold_low ff_hot_high
CROSSING_BENCHES := calibration trim wake supply loop sleep
CROSSING_JOBS ?= 4
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(strip $(CROSSINGS)))

.PHONY: all venv tables test calibrate check ringstart crossings shares layout layout-png extract area flow datasheet clean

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

DRAWN := suntrim_core suntrim_dist suntrim_ring

layout: $(VENV)/.stamp
	for cell in $(DRAWN); do $(PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# Magic's extraction with each group's parallel units merged, which every bench simulates
extract: layout
	signoff extract -D core_netlist= signoff/suntrim_core.toml
	signoff extract signoff/suntrim_dist.toml
	for cell in suntrim_core suntrim_dist; do \
		$(PYTHON) scripts/merge_extracted.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# gate area of each schematic block and the drawn blocks' bounding boxes
area: layout
	$(PYTHON) scripts/area.py --gds build/gds

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON) layout/plot.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# main job: the on-chip search on transistors at the typical corner, on the drawn core's extraction
calibrate: $(VENV)/.stamp rtl extract
	signoff sim signoff/suntrim.toml system --corner tt

# ring start from three travelling edges, outside CI
ringstart:
	for corner in $(CORNERS); do signoff sim signoff/suntrim.toml ringstart --corner $$corner || exit 1; done

# shortest bench of each block at the crossings of the specification's ranges, outside CI.
# A failed run still leaves its cells in the table, and the target then fails.
crossings: $(VENV)/.stamp tables rtl extract
	mkdir -p build/crossings
	status=0; \
	signoff sim crossings/suntrim_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_LIST) \
		-j $(CROSSING_JOBS) --out build/crossings/benches > build/crossings/benches.log 2>&1 || status=1; \
	signoff sim crossings/suntrim_crossings.toml startup --at tramp=1u --corner $(CROSSING_LIST) \
		-j $(CROSSING_JOBS) --out build/crossings/startup > build/crossings/startup.log 2>&1 || status=1; \
	$(PYTHON) scripts/crossings.py --corners $(CROSSING_LIST) build/crossings/benches.log \
		build/crossings/startup.log || status=1; \
	exit $$status

# each device group's share of the untrimmed frequency's spread: the untrimmed bench's 30
# samples at tt, then each sample again with mismatch on one group alone (outside CI)
SHARE_JOBS ?= 6
shares: $(VENV)/.stamp extract
	signoff sim signoff/suntrim.toml untrimmed --corner tt -j $(SHARE_JOBS) --out build/shares/untrimmed
	$(PYTHON) scripts/shares.py build/shares/untrimmed/spec/untrimmed --out build/shares/groups -j $(SHARE_JOBS)

check: $(VENV)/.stamp tables rtl extract test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the logic through the stock OpenROAD flow at the slow and fast corners
flow: $(VENV)/.stamp
	sh flow/run.sh

# tables and plots of the datasheet from the last signoff run of signoff/suntrim.toml
DATASHEET_OUT ?= doc
DATASHEET_RUN ?= the last signoff run of signoff/suntrim.toml
datasheet: $(VENV)/.stamp
	$(PYTHON) scripts/datasheet.py build/signoff/suntrim --out $(DATASHEET_OUT) --name "$(DATASHEET_RUN)"

clean:
	rm -rf build
