# satprim: layouts, netlists and bench decks, then tests and sign-off
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
XSCHEM ?= xschem
DESIGNS := devices mirror_gd mirror_fg mirror_qfg mirror_bd mirror_bdqfg matching comparator
JOBS ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export PYTHONPATH := $(CURDIR)

.PHONY: all gds netlist bench benches trapped-charge check pytest signoff check-layout crossings study mc prepost clean $(addprefix signoff-,$(DESIGNS))

all: gds netlist bench

# Python packages from the registry, pinned
$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $(PYTHON)

clean:
	rm -rf build

# Layouts, one cell per file; stale cells must not survive into a merged GDS
gds: $(PYTHON)
	rm -rf build/gds/cells
	mkdir -p build/gds/cells
	$(PYTHON) -m satprim.build build/gds
	$(PYTHON) tests/cases/devices/generate.py tests/cases/devices
	$(PYTHON) tests/cases/matching/generate.py tests/cases/matching
	$(PYTHON) tests/cases/check/generate.py tests/cases/check
	$(PYTHON) tests/cases/check/pair_check_cases.py tests/cases/check

include xschem/xschem.mk

# Tests and every sign-off run in parallel; -k lets each finish before make reports
check: all
	$(MAKE) -k -j$(JOBS) pytest signoff check-layout

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: $(addprefix signoff-,$(DESIGNS))

$(addprefix signoff-,$(DESIGNS)): signoff-%:
	@mkdir -p build
	signoff run signoff/$*.toml > build/signoff-$*.txt 2>&1; status=$$?; cat build/signoff-$*.txt; exit $$status

# Layout check of every matched array: each block's map, and each test cell's GDS with its map in cells/.
# A pattern that matches nothing stays literal, so the check fails on the missing file.
# LVS compares parallel MIM capacitors by their total area only, so the plates of mirror_fg, mirror_qfg and
# mirror_bdqfg are held to the schematic one by one here.
check-layout: $(PYTHON)
	@status=0; \
	for map in build/gds/cells/*.map.json; do \
	  $(PYTHON) -m satprim.check $$map build/gds/$$(basename $$map .map.json).gds || status=1; \
	done; \
	for gds in tests/cases/matching/*.gds tests/cases/devices/centroid_*.gds; do \
	  $(PYTHON) -m satprim.check $$(dirname $$gds)/cells/$$(basename $$gds .gds).map.json $$gds || status=1; \
	done; \
	$(PYTHON) -m satprim.check.plates build/netlist/mirror_fg.spice build/gds/mirror_fg.gds mirror_fg || status=1; \
	$(PYTHON) -m satprim.check.plates build/netlist/mirror_qfg.spice build/gds/mirror_qfg.gds mirror_qfg || status=1; \
	$(PYTHON) -m satprim.check.plates build/netlist/mirror_bdqfg.spice build/gds/mirror_bdqfg.gds mirror_bdqfg || status=1; \
	for cell in $(TAP_CELLS); do $(PYTHON) -m satprim.check.taps build/gds/$$cell.gds $$cell || status=1; done; \
	exit $$status

# Neither DRC deck flags a p+ tap closer than difftap.11 to n-well, so our own check holds every block to it
TAP_CELLS := mirror_gd mirror_1to4 mirror_fg mirror_qfg mirror_bd mirror_bdqfg comparator

# Corner crossings of the cells that the module lists, run by hand and never by CI. CELLS picks some of them.
crossings: all
	@cells=$$($(PYTHON) -m satprim.analysis.crossings --list $(CELLS)) || exit 1; \
	while read -r cell config; do \
	  echo "signoff extract $$config $$cell"; \
	  signoff extract $$config $$cell < /dev/null || exit 1; \
	done <<< "$$cells"; \
	$(PYTHON) -m satprim.analysis.crossings $$(cut -d' ' -f1 <<< "$$cells")

# The mirror study from the sign-off runs of make check: doc/study.md and its two plots, which rerun the tt decks
study: $(PYTHON)
	$(PYTHON) -m satprim.analysis.study --jobs $(JOBS)

# Outside CI: mirror_gd's dc bench at 500 fixed seeds and every corner after extraction, into doc/mc.md
mc: all
	$(PYTHON) -m satprim.analysis.mc

# Outside CI: every bench of mirror_gd at every corner on the schematic and the extracted netlist, into doc/prepost.md
prepost: all
	$(PYTHON) -m satprim.analysis.prepost
