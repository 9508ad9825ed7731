# ---------------------------------------------------------------------------
# Makefile   Build and check entry points of boost_eq
# ---------------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BASE_PYTHON ?= python3
VENV        := build/venv
PY_PACKAGES := pytest numpy

# PYTHON given on the command line or in the environment is used as it is. Otherwise the venv
# also comes first on PATH, for the python3 of the command benches.
ifeq ($(origin PYTHON),undefined)
PYTHON      := $(VENV)/bin/python
PYTHON_DEPS := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
endif

LEAVES   := eq_gm eq_gms eq_gmb eq_gmt eq_dac eq_cmfb eq_caps eq_bias eq_buf
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout pex figures ladders eye test pytest signoff clean

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/xschem --netlist_filename $*.spice $*.sch
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# ---------------------------------------------------------------------------
# Layout in Magic, one script a drawn block, run in build/layout
# ---------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(patsubst layout/%.tcl,%,$(wildcard layout/eq_*.tcl))

layout: $(DRAWN:%=build/layout/%.gds)

# eq_gms and eq_gmb are drawn by eq_gm's procedures
build/layout/eq_gms.gds build/layout/eq_gmb.gds: layout/eq_gm.tcl

# A Tcl error stops the script before its last step, which writes the GDS
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	    < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "Magic wrote no layout for $*, see build/layout/$*.log"; exit 1; }

# The core reads its leaves' GDS
build/layout/eq_biquad.gds: $(patsubst %,build/layout/%.gds,eq_gmt eq_gm eq_gms eq_gmb eq_caps eq_cmfb)

# Magic's extraction of the drawn core with parallel fingers merged, the hierarchy's
# slashes as underscores (the way benches name inner nets), and each merged count
# given as the kit's mult too, which scales the models' mismatch as on the schematics
PEX := build/pex/eq_biquad.spice

pex: $(PEX)

build/pex/%.spice: build/layout/%.gds layout/extract.tcl
	@mkdir -p build/pex
	@rm -f build/pex/$*.raw.spice $@
	cd build/pex && CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
	    < /dev/null > $*.log 2>&1
	@test -s build/pex/$*.raw.spice || { echo "Magic extracted nothing from $*, see build/pex/$*.log"; exit 1; }
	@test -s $@ || { echo "Magic wrote no merged netlist of $*, see build/pex/$*.log"; exit 1; }

# Picture of the drawn core for the README, made with KLayout's Python module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

figures: build/layout/eq_biquad.gds
	$(KLAYOUT_PYTHON) doc/figures/layout_png.py $< doc/figures/eq_biquad_layout.png

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

# The marker is written last, so an interrupted install starts again from scratch
$(VENV)/ready:
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check $(PY_PACKAGES)
	touch $@

# ---------------------------------------------------------------------------
# CAT5 ladders (fitted here, then copied to benches/; a test compares them)
# ---------------------------------------------------------------------------

ladders: $(PYTHON_DEPS)
	@mkdir -p build/ladders
	$(PYTHON) -m eqtools.cat5 100 build/ladders/cat5_100m.spice
	$(PYTHON) -m eqtools.cat5 150 build/ladders/cat5_150m.spice

# ---------------------------------------------------------------------------
# Main job and checks
# ---------------------------------------------------------------------------

# Eye through 100 m of CAT5 at typical, with the tester trim first
eye: netlists
	signoff sim signoff/boost.toml eye --corner tt

# pytest exits 5 when it collects no test, which must fail too
pytest: $(PYTHON_DEPS)
	@$(PYTHON) -m pytest -q -o cache_dir=build/pytest_cache tests; status=$$?; \
	  if [ $$status -eq 5 ]; then echo "pytest collected no test"; fi; exit $$status

# pytest, then every sign-off configuration whole; the pending list is printed first
test: netlists ladders layout pex pytest
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
