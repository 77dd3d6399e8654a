SHELL := bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# klayout-pex wants Python 3.12, which this machine has under pyenv
KPEX_PYTHON ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) python3.12)
KPEX_VENV := .venv-kpex
KPEX_VERSION := 0.11.1
SIGNOFF ?= signoff
SOURCES := $(shell find furb -name '*.py')
CONFIGS := signoff/primitives.toml signoff/uwb_lna.toml

.PHONY: all setup gds rules views lna-views search sizing cosim register-test benches models gmid pex signoff pad-hand test geometry model-test noise-test iip3-test datasheets clean update-views
.DELETE_ON_ERROR:

all: setup gds rules views models gmid pex cosim signoff pad-hand

# SETUP
setup: build/setup.stamp build/kpex.stamp

build/setup.stamp: pyproject.toml
	mkdir -p build "$$HOME/.xschem"
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build/kpex.stamp:
	mkdir -p build
	test -x $(KPEX_VENV)/bin/python || $(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet uv
	$(KPEX_VENV)/bin/uv pip install --quiet --python $(KPEX_VENV)/bin/python klayout-pex==$(KPEX_VERSION)
	touch $@

# CELLS
build/cells.mk: furb/grid.py build/setup.stamp
	$(PY) -m furb.grid --make > $@

-include build/cells.mk

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
SYMBOLS := $(CELLS:%=build/sym/%.sym)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.cdl)

build/gds/%.gds build/spice/%.spice build/sym/%.sym build/lvs/%.cdl: $(SOURCES) build/setup.stamp
	$(PY) -m furb.build $* --out build

gds: $(GDS)

# FURB's own layout rules on every built layout; a marker stops the build
RULES := $(CELLS:%=build/rules/%.txt) build/rules/uwb_lna.txt

rules: $(RULES)

build/rules/%.txt: build/gds/%.gds rules/furb_rules.py build/setup.stamp
	$(PY) rules/furb_rules.py build/gds/$*.gds --out $@

views: $(SPICE) $(SYMBOLS) $(LVS_NETLISTS) benches lna-views

BENCHES := $(addprefix build/benches/,mos.sp mirror.sp res.sp cap.sp pad.sp ind.sp)

benches: $(BENCHES)

$(BENCHES) &: $(SOURCES) build/setup.stamp
	$(PY) -m furb.benches --out build/benches

# THE LNA
LNA_VIEWS := build/spice/uwb_lna.spice build/sym/uwb_lna.sym
# the layout, its core description for the guard-ring rule, its report (area, coil spacings) and its LEF
LNA_LAYOUT := build/gds/uwb_lna.gds build/gds/uwb_lna.core.json build/gds/uwb_lna.report.txt build/lef/uwb_lna.lef
LNA_BENCHES := $(addprefix build/benches/uwb_lna/,dc.sp sp.sp ac.sp noise.sp iip3.sp trim.sp pd.sp \
  pd_release.sp startup_1us.sp startup_100us.sp)

lna-views: $(LNA_VIEWS) $(LNA_BENCHES)

# the LNA's layout is a layout like the grid's, so make gds draws it too
gds: $(LNA_LAYOUT)

$(LNA_VIEWS) $(LNA_LAYOUT) &: blocks/uwb_lna/design.py blocks/uwb_lna/params.json $(SOURCES) build/setup.stamp
	$(PY) blocks/uwb_lna/design.py --params blocks/uwb_lna/params.json --out build --gds

$(LNA_BENCHES) &: blocks/uwb_lna/benches.py $(SOURCES) build/setup.stamp
	$(PY) blocks/uwb_lna/benches.py --out build/benches/uwb_lna

# control.v built by Verilator through ngspice, for d_cosim beside the benches' flip-flops
cosim: build/cosim/control.so

build/cosim/control.so: blocks/uwb_lna/control.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(abspath blocks/uwb_lna/control.v) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@

# the register alone, in Icarus Verilog
register-test: build/setup.stamp
	$(PY) -m pytest -q tests/test_control.py

# the search over the signal path's free parameters; rewrites blocks/uwb_lna/choice.json (18 minutes on six
# cores for its 240 candidates)
search: build/gmid/tables.stamp
	$(PY) blocks/uwb_lna/search.py --jobs 6 --start blocks/uwb_lna/search_start.json --out blocks/uwb_lna/choice.json

# the sizes derived from choice.json and evaluated at nine points; rewrites blocks/uwb_lna/params.json
sizing: build/gmid/tables.stamp
	$(PY) blocks/uwb_lna/sizing.py --out blocks/uwb_lna/params.json

# MODELS AND EXTRACTION
models: build/models/inductors.lib

build/models/inductors.lib: furb/models/inductor_pi.py build/setup.stamp
	$(PY) -m furb.models.inductor_pi --out $@

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the nine points, one ngspice run (one thread) a device and a point
gmid: build/gmid/tables.stamp

build/gmid/tables.stamp: furb/models/gmid.py furb/measure/ngspice.py build/setup.stamp
	rm -rf build/gmid
	$(PY) -m furb.models.gmid --out build/gmid --jobs 2
	touch $@

PEX := $(INDUCTORS:%=build/pex/%.spice)

pex: $(PEX)

build/pex/%.spice: build/gds/%.gds build/spice/%.spice build/kpex.stamp
	$(PY) -m furb.pex.run $* --gds build/gds/$*.gds --schematic build/spice/$*.spice --out build/pex

# committed copies of the views, which signoff's rebuilt check compares
update-views: views models
	mkdir -p views/spice views/sym views/lvs views/lef
	rm -f views/spice/*.spice views/sym/*.sym views/lvs/*.cdl views/lef/*.lef
	cp $(SPICE) $(word 1,$(LNA_VIEWS)) views/spice/
	cp $(SYMBOLS) $(word 2,$(LNA_VIEWS)) views/sym/
	cp $(LVS_NETLISTS) views/lvs/
	cp build/lef/uwb_lna.lef views/lef/
	cp $(BENCHES) benches/primitives/
	cp build/models/inductors.lib models/
	mkdir -p benches/uwb_lna
	cp $(LNA_BENCHES) benches/uwb_lna/

# SIGNOFF
signoff: gds views models pex
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/$$(basename $$config .toml).signoff.txt; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	done; exit $$status

# the pads' extracted capacitance against the hand value, on the netlists of the last sign-off
pad-hand: setup
	$(PY) -m furb.measure.pad build/signoff/primitives/netlists

# the inductor datasheets, from the last sign-off run
datasheets: build/setup.stamp
	$(PY) -m furb.datasheet --signoff build/signoff/primitives --out doc/datasheets

# TESTS
test: setup gmid
	$(PY) -m pytest -q

# common-centroid and symmetry proofs read from the built layouts
geometry: build/setup.stamp
	$(PY) -m pytest -q tests/test_geometry.py

# the noise measurement against its hand cases
noise-test: build/setup.stamp
	$(PY) -m pytest -q tests/test_noise_measure.py

# the IIP3 measurement against the cubic transconductor
iip3-test: build/setup.stamp
	$(PY) -m pytest -q tests/test_iip3.py

# the pi model against ngspice and the Wheeler expression
model-test: build/setup.stamp
	$(PY) -m pytest -q tests/test_inductor_pi.py

clean:
	rm -rf build
