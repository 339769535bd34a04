# Makefile: balind's main job (`make`: layout, netlists, sign-off) and its tests (`make test`).
# Reads lib/, layout/, xschem/, cells/, signoff/; writes build/ and .venv/ (both ignored by git).
# Needs PDK_ROOT (the IHP SG13G2 kit) and the tools magic, netgen, xschem, ngspice, signoff on PATH.

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must point at the folder that holds ihp-sg13g2)
endif

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := quad_m12 quad_m34 quad_pload
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=cells/%.spice)
LIBTCL := $(wildcard lib/*.tcl)
CONFIG := signoff/active_inductor.toml

.PHONY: all test setup layout netlist check-netlist check-layout tcltest pytest signoff pending clean

all: setup
	$(MAKE) layout
	$(MAKE) signoff
	$(MAKE) pending

# The tests, in order; SIGNOFF PASS or OPEN is green, FAIL or ERROR is red.
test: setup
	$(MAKE) pytest
	$(MAKE) tcltest
	$(MAKE) layout
	$(MAKE) check-netlist
	$(MAKE) check-layout
	$(MAKE) signoff
	$(MAKE) pending

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Layout: the generators draw the cells in Magic; the script's last line says it finished.
layout: build/gds/.built

build/gds/.built: layout/cells.tcl $(LIBTCL)
	mkdir -p build
	$(MAGIC) layout/cells.tcl > build/layout.out 2>&1 || true
	grep '^magic_drc_count' build/layout.out || true
	grep -q '^LAYOUT BUILT' build/layout.out || { tail -20 build/layout.out; echo "make layout: Magic did not finish (build/layout.out)"; exit 1; }
	for g in $(GDS); do test -s $$g || { echo "make layout: $$g was not written"; exit 1; }; done
	touch $@

# Netlists: xschem writes cells/*.spice from xschem/*.sch; check-netlist fails if a committed one differs.
netlist:
	for c in $(CELLS); do xschem/netlist.sh xschem/$$c.sch cells/$$c.spice; done

check-netlist:
	mkdir -p build/netlist
	for c in $(CELLS); do xschem/netlist.sh xschem/$$c.sch build/netlist/$$c.spice; done
	for c in $(CELLS); do diff -u cells/$$c.spice build/netlist/$$c.spice || { echo "check-netlist: cells/$$c.spice is not what xschem writes now: run make netlist"; exit 1; }; done
	echo "check-netlist: the committed netlists are what xschem writes"

# The project's own layout check (architecture 3.6) on the built GDS.
check-layout: layout setup
	$(PY) lib/check_layout.py $(GDS)

tcltest:
	tclsh lib/tests/quad_cc.test
	tclsh lib/tests/guard_ring.test
	mkdir -p build
	$(MAGIC) lib/tests/magic_test.tcl > build/magic_test.out 2>&1 || true
	grep -E 'Total|Failed|^====|MAGIC TESTS' build/magic_test.out || true
	grep -q '^MAGIC TESTS PASS' build/magic_test.out || { echo "tcltest: the Magic tests did not pass (build/magic_test.out)"; exit 1; }

pytest: setup
	$(PY) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG) | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -qE '^SIGNOFF (PASS|OPEN)' || { echo "signoff: the verdict is not PASS or OPEN"; exit 1; }

pending:
	echo "signoff/pending (what is not met or not built yet):"
	cat signoff/pending

clean:
	rm -rf build
