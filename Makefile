# ---------------------------------------------------------------------------
# Makefile   Build and check entry points of boost_eq
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

LEAVES   := eq_gm eq_gmt eq_dac eq_cmfb eq_caps eq_bias eq_buf
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists ladders eye test pytest signoff clean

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
# CAT5 ladders (committed in benches/, rebuilt here; a test compares them)
# ---------------------------------------------------------------------------

ladders:
	@mkdir -p build/ladders
	$(PYTHON) -m eqtools.cat5 100 build/ladders/cat5_100m.spice
	$(PYTHON) -m eqtools.cat5 150 build/ladders/cat5_150m.spice

# ---------------------------------------------------------------------------
# Main job and checks
# ---------------------------------------------------------------------------

# Eye through 100 m of CAT5 at typical, with the tester trim first
eye: netlists
	signoff sim signoff/boost.toml eye --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# pytest, then every sign-off configuration whole; the pending list is printed first
test: netlists ladders pytest
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
