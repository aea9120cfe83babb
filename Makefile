PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
SOURCES := $(shell find oshen_tile -name '*.py')

.PHONY: all layouts pictures test test-code test-signoff test-figures check-guard-ring thresholds sizing trim-reach trim-residual fill-coupling cell-studies bench-studies characterise clean

all: layouts

# PROJECT VENV
$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

# TEMPLATES
build/templates/variants.json: $(VENV)/installed $(SOURCES)
	$(PY) -m oshen_tile.cells.build --variants $@

# The kit's PCell library writes each preprocessed module to one fixed name in the temporary folder and then
# removes it, so two cuts at once (signoff builds two faults in parallel) break each other. Each cut takes a
# temporary folder of its own.
build/templates/templates.json: build/templates/variants.json oshen_tile/templates/cut.py oshen_tile/tech/kit.py
	mkdir -p build/templates/tmp
	TMPDIR=$(abspath build/templates/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd variants=$< -rd out=build/templates -r oshen_tile/templates/cut.py

# LAYOUTS AND NETLISTS
build/cells.done: build/templates/templates.json $(SOURCES)
	$(PY) -m oshen_tile.cells.build build
	touch $@

layouts: build/cells.done

# PICTURES
# doc/tile.png is committed; this target renews it from the built tile
pictures: build/cells.done
	$(PY) -m oshen_tile.picture build/gds/tile_16x16.gds doc/tile.png

# TESTS
test: test-code test-signoff test-figures

test-code: layouts
	$(PY) -m pytest -q --ignore=tests/figures

test-signoff: test-code
	signoff run signoff/tile.toml
	signoff run signoff/primitives.toml

test-figures: test-signoff
	$(PY) -m pytest -q tests/figures

# LAYOUT CHECKS
check-guard-ring: layouts
	$(PY) -m oshen_tile.checks.guard_ring build/gds/sense_amp.gds

# STUDIES
thresholds: $(VENV)/installed
	$(PY) -m oshen_tile.studies.thresholds

sizing: $(VENV)/installed
	$(PY) -m oshen_tile.studies.bitcell_sizing

build/extracted/bitcell_9t.spice: build/cells.done
	signoff extract signoff/tile.toml bitcell_9t

cell-studies: build/extracted/bitcell_9t.spice
	$(PY) -m oshen_tile.studies.extracted_write
	$(PY) -m oshen_tile.studies.hold_leakage
	$(PY) -m oshen_tile.studies.dc_write
	$(PY) -m oshen_tile.studies.column_wordline

bench-studies: build/extracted/bitcell_9t.spice
	$(PY) -m oshen_tile.studies.write_settle
	$(PY) -m oshen_tile.studies.write_window
	$(PY) -m oshen_tile.studies.write_window --corners ss_cold --pulse 10

build/extracted/sense_amp.spice: build/cells.done
	signoff extract signoff/tile.toml sense_amp

trim-reach: build/extracted/sense_amp.spice
	$(PY) -m oshen_tile.studies.trim_reach

# doc/runs/trim_residual.csv is committed; this target renews it, and tests/figures refuses it once it is stale
trim-residual: build/extracted/sense_amp.spice
	$(PY) -m oshen_tile.studies.trim_residual

fill-coupling: build/cells.done
	$(PY) -m oshen_tile.studies.fill_coupling

characterise: layouts thresholds sizing cell-studies bench-studies trim-reach trim-residual fill-coupling
	signoff run signoff/tile_full.toml

clean:
	rm -rf build
