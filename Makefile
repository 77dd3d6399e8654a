SHELL := bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
SOURCES := $(shell find furb -name '*.py')
CONFIGS := signoff/primitives.toml signoff/uwb_lna.toml

.PHONY: all setup gds views benches signoff pad-hand test geometry clean update-views
.DELETE_ON_ERROR:

all: setup gds views signoff pad-hand

# SETUP
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	mkdir -p build "$$HOME/.xschem"
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# CELLS
build/cells.mk: furb/grid.py build/setup.stamp
	$(PY) -m furb.grid --make > $@

-include build/cells.mk

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
SYMBOLS := $(CELLS:%=build/sym/%.sym)

build/gds/%.gds build/spice/%.spice build/sym/%.sym: $(SOURCES) build/setup.stamp
	$(PY) -m furb.build $* --out build

gds: $(GDS)

views: $(SPICE) $(SYMBOLS) benches

BENCHES := $(addprefix build/benches/,mos.sp mirror.sp res.sp cap.sp pad.sp)

benches: $(BENCHES)

$(BENCHES) &: $(SOURCES) build/setup.stamp
	$(PY) -m furb.benches --out build/benches

# committed copies of the views, which signoff's rebuilt check compares
update-views: views
	mkdir -p views/spice views/sym
	rm -f views/spice/*.spice views/sym/*.sym
	cp $(SPICE) views/spice/
	cp $(SYMBOLS) views/sym/
	cp $(BENCHES) benches/primitives/

# SIGNOFF
signoff: gds views
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	done; exit $$status

# the pads' extracted capacitance against the hand value, on the netlists of the last sign-off
pad-hand: setup
	$(PY) -m furb.measure.pad build/signoff/primitives/netlists

# TESTS
test: setup
	$(PY) -m pytest -q

# common-centroid and symmetry proofs read from the built layouts
geometry: setup
	$(PY) -m pytest -q tests/test_geometry.py

clean:
	rm -rf build
