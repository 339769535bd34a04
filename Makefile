# Build and test balind

# Stop without the kit
# The tools magic, netgen, xschem, ngspice and signoff must be on PATH too.
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must point at the folder that holds ihp-sg13g2)
endif

# Set the shell, tools and paths
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := quad_m12 quad_m34 quad_ota mirror_ms mirror_load mirror_rs mirror_rd mirror_rg mirror_rb mirror_m1r \
	mirror_m3r mirror_fa mirror_fb mirror_sink mirror_tail var_cv var_cc var_cb var_cp
# active_inductor has a schematic but no layout yet
SCHEMATICS := $(CELLS) active_inductor
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=cells/%.spice)
LIBTCL := $(wildcard lib/*.tcl)
CONFIG := signoff/active_inductor.toml

.PHONY: all test setup layout netlist check-netlist check-layout tcltest pytest signoff pending clean scan plots zin hand study cv crossings overdrive

# Build the layout, sign off and list what is pending
all: setup
	$(MAKE) layout
	$(MAKE) signoff
	$(MAKE) pending

# Run every test in order
# A SIGNOFF PASS or OPEN counts as green, and FAIL or ERROR as red.
test: setup
	$(MAKE) pytest
	$(MAKE) tcltest
	$(MAKE) layout
	$(MAKE) check-netlist
	$(MAKE) check-layout
	$(MAKE) signoff
	$(MAKE) pending

# Install the Python packages into .venv
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# Draw the cells in Magic
# Magic's exit code is not used. The build is done only when the log holds LAYOUT BUILT.
layout: build/gds/.built

build/gds/.built: layout/cells.tcl $(LIBTCL)
	mkdir -p build
	$(MAGIC) layout/cells.tcl > build/layout.out 2>&1 || true
	grep '^magic_drc_count' build/layout.out || true
	grep -q '^LAYOUT BUILT' build/layout.out || { tail -20 build/layout.out; echo "make layout: Magic did not finish (build/layout.out)"; exit 1; }
	for g in $(GDS); do test -s $$g || { echo "make layout: $$g was not written"; exit 1; }; done
	touch $@

# Write cells/*.spice from the schematics
netlist: setup
	for c in $(SCHEMATICS); do xschem/netlist.sh xschem/$$c.sch cells/$$c.spice; done
	$(PY) analysis/wells.py cells/active_inductor.spice benches/wells.inc

# Fail if a committed netlist or benches/wells.inc is not what the generators write now
check-netlist: setup
	mkdir -p build/netlist
	for c in $(SCHEMATICS); do xschem/netlist.sh xschem/$$c.sch build/netlist/$$c.spice; done
	for c in $(SCHEMATICS); do diff -u cells/$$c.spice build/netlist/$$c.spice || { echo "check-netlist: cells/$$c.spice is not what xschem writes now: run make netlist"; exit 1; }; done
	$(PY) analysis/wells.py build/netlist/active_inductor.spice build/netlist/wells.inc
	diff -u benches/wells.inc build/netlist/wells.inc || { echo "check-netlist: benches/wells.inc is not what analysis/wells.py writes now: run make netlist"; exit 1; }
	echo "check-netlist: the committed netlists and benches/wells.inc are what the generators write"

# Check the rings, dummies and centroids in the GDS
check-layout: layout setup
	$(PY) lib/check_layout.py $(GDS)

# Run the Tcl tests in tclsh and in Magic
# Magic's exit code is not used. The tests pass only when the log holds MAGIC TESTS PASS.
tcltest:
	tclsh lib/tests/quad_cc.test
	tclsh lib/tests/guard_ring.test
	tclsh lib/tests/mirror.test
	tclsh lib/tests/varactor_array.test
	mkdir -p build
	$(MAGIC) lib/tests/magic_test.tcl > build/magic_test.out 2>&1 || true
	grep -E 'Total|Failed|^====|MAGIC TESTS' build/magic_test.out || true
	grep -q '^MAGIC TESTS PASS' build/magic_test.out || { echo "tcltest: the Magic tests did not pass (build/magic_test.out)"; exit 1; }

# Test the Python checks
pytest: setup
	$(PY) -m pytest -q tests

# Sign off and accept a PASS or OPEN verdict
# The post scripts and the fault commands run in .venv, so setup comes first.
signoff: layout setup
	echo "signoff: drc, lvs, pex, the faults and the 840 mismatch runs of f0_mismatch and box_top_mismatch (about 3 minutes on 2 cores)"
	signoff run $(CONFIG) | tee build/signoff.out
	tail -n 1 build/signoff.out | grep -qE '^SIGNOFF (PASS|OPEN)' || { echo "signoff: the verdict is not PASS or OPEN"; exit 1; }

# List what is not met or not built yet
pending:
	echo "signoff/pending (what is not met or not built yet):"
	cat signoff/pending

# Scan the control box of the schematic at every corner
# Each corner runs in its own folder and ngspice process, so make -j5 scan runs them side by side.
SCAN_CORNERS := tt ss ff sf fs
scan: $(SCAN_CORNERS:%=build/scan/%/summary.json)

build/scan/%/summary.json: cells/active_inductor.spice benches/controls.inc benches/wells.inc analysis/scan.py analysis/zin.py | setup
	mkdir -p build/scan
	$(PY) analysis/scan.py --corner $* --out build/scan/$* > build/scan.$*.out
	cat build/scan.$*.out

# Scan the box at the crossings of process, supply and temperature
# The twelve scans take about 5 to 9 minutes of one core each, and the kicks of benches/crossings.toml
# about 4 s each. make crossings LABEL=... NOTE=... records them under that label.
LABEL ?= $(shell git rev-parse --short HEAD)
NOTE ?=
crossings: setup
	mkdir -p build
	$(PY) analysis/crossings.py run --label "$(LABEL)" --note "$(NOTE)" --netlist cells/active_inductor.spice --out build/crossings -j $(or $(JOBS),5) | tee build/crossings.out

# Kick, step and sample the core at the settings that the scans pick
# The report is build/study/report.txt. It takes about 20 s with four workers.
study: scan
	$(PY) analysis/core_study.py --scan build/scan --out build/study | tee build/study.out

# Plot f0 and Q(2 GHz) from the scans into docs
plots: scan
	$(PY) analysis/plot_scan.py $(SCAN_CORNERS:%=build/scan/%) --out docs

# Run the zin testbench on the schematic at every corner and point, without mismatch
zin:
	mkdir -p build
	for c in $(SCAN_CORNERS); do for p in 1 2 3; do \
	  echo "zin $$c point $$p"; \
	  signoff sim $(CONFIG) zin --schematic --samples 0 --corner $$c --at point=$$p -j 1 | tee build/zin.$$c.$$p.out; \
	done; done

# Run the hand model at the three tuning points
# Each point runs in its own folder under build/hand, one ngspice process at a time.
hand: setup
	mkdir -p build/hand
	$(PY) analysis/rlc_model.py --corner tt --points 1 2 3 --out build/hand | tee build/hand/tt.out

# Drive the ports apart at each row of benches/overdrive.toml and check that the block comes back
overdrive: setup
	mkdir -p build
	$(PY) analysis/overdrive.py --out build/overdrive | tee build/overdrive.out

# Measure the capacitor cells, schematic against extracted
cv: layout setup
	mkdir -p build/cv
	signoff extract $(CONFIG) var_cv var_cc var_cb var_cp
	$(PY) analysis/cv.py --out build/cv | tee build/cv.out

# Remove the build
clean:
	rm -rf build
