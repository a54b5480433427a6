# ---------------------------------------------------------------------------
# Makefile    laz-nester flow for hnmc_opamp
# ---------------------------------------------------------------------------
# Each step reads the files of the step before and fails when they are
# missing; `make` runs the steps in order.

DESIGN   ?= hnmc_opamp
NESTER   := bin/laz-nester
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   := $(or $(PYTHON_EXE),python3)
NPROC    := $(shell nproc)

# xschem needs a HOME with a .xschem folder; CI runs with an empty HOME.
export PDK  := ihp-sg13g2
export HOME := $(CURDIR)/build/home

.PHONY: all tables size schematic netlist layout check-rings signoff test unit clean

all:
	$(MAKE) tables
	$(MAKE) size
	$(MAKE) schematic
	$(MAKE) netlist
	$(MAKE) layout

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------

tables: build/gmid/stamp

build/gmid/stamp: lib/nester/gmid.tcl lib/nester/spice.tcl
	$(NESTER) tables
	touch $@

size:
	$(NESTER) size $(DESIGN)

schematic:
	$(NESTER) schematic $(DESIGN)

# Netlists go to a scratch folder first, so a failed step leaves none.
netlist:
	@test -n "$(wildcard build/xschem/*.sch)" || \
		{ echo "netlist: no schematic in build/xschem (run make schematic)" >&2; exit 1; }
	rm -rf build/spice.part && mkdir -p build/spice.part $(HOME)/.xschem
	cd build/xschem && for sch in *.sch; do \
		cell=$${sch%.sch}; \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) \
			--tcl 'set top_is_subckt 1; set undo_type memory' \
			-o $(CURDIR)/build/spice.part -N $$cell.spice $$sch || exit 1; \
		grep -q "^.subckt $$cell " $(CURDIR)/build/spice.part/$$cell.spice || \
			{ echo "netlist: $$cell.spice has no subcircuit" >&2; exit 1; }; \
	done
	rm -rf build/spice && mv build/spice.part build/spice

layout:
	$(NESTER) layout $(DESIGN)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check-rings:
	@test -n "$(wildcard build/gds/*.groups)" || \
		{ echo "check-rings: no groups file in build/gds (run make layout)" >&2; exit 1; }
	status=0; for groups in build/gds/*.groups; do \
		$(PYTHON) checks/guard_rings.py $${groups%.groups}.gds $$groups || status=1; \
	done; exit $$status

signoff:
	signoff run signoff/$(DESIGN).toml

unit:
	tclsh tests/all.tcl

# Every part runs even after a failure, so one run shows all of them.
test:
	status=0; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) all || status=1; \
	$(MAKE) check-rings || status=1; \
	$(MAKE) signoff || status=1; \
	echo "---- open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
