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

.PHONY: all tables size sweep bench svg lef model views views-check schematic netlist simulate trim report mc margins predict predict-extracted extracted-table miller factor layout picture check-rings check-labels check-latchup check-wide-metal signoff test unit clean

all:
	$(MAKE) tables
	$(MAKE) size
	$(MAKE) schematic
	$(MAKE) netlist
	$(MAKE) svg
	$(MAKE) simulate
	$(MAKE) trim
	$(MAKE) report
	$(MAKE) layout
	$(MAKE) lef
	$(MAKE) model
	$(MAKE) miller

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

# Netlists go to scratch folders first, so a failed step leaves none. Cells
# are netlisted as subcircuits into DEST/spice, testbenches as top levels
# into DEST/benches. $(1) is the folder of the schematics, $(2) is DEST.
define netlist_views
	rm -rf $(2)/spice.part $(2)/benches.part && mkdir -p $(2)/spice.part $(2)/benches.part $(HOME)/.xschem
	cd $(1) && for sch in *.sch; do \
		cell=$${sch%.sch}; \
		case $$cell in \
			tb_*) out=benches top=0 ;; \
			*)    out=spice   top=1 ;; \
		esac; \
		xschem -n -s -q -x --rcfile $(XSCHEMRC) \
			--tcl "set top_is_subckt $$top; set undo_type memory" \
			-o $(CURDIR)/$(2)/$$out.part -N $$cell.spice $$sch || exit 1; \
		if [ $$top = 1 ]; then \
			grep -q "^.subckt $$cell " $(CURDIR)/$(2)/$$out.part/$$cell.spice || \
				{ echo "netlist: $$cell.spice has no subcircuit" >&2; exit 1; }; \
		else \
			grep -qi "^.end *$$" $(CURDIR)/$(2)/$$out.part/$$cell.spice || \
				{ echo "netlist: $$cell.spice has no .end line" >&2; exit 1; }; \
		fi; \
	done
	rm -rf $(2)/spice $(2)/benches && mv $(2)/spice.part $(2)/spice && mv $(2)/benches.part $(2)/benches
endef

netlist:
	@test -n "$(wildcard build/xschem/*.sch)" || \
		{ echo "netlist: no schematic in build/xschem (run make schematic)" >&2; exit 1; }
	$(call netlist_views,build/xschem,build)
	$(NESTER) flatten $(DESIGN)

# Every schematic drawn as SVG by xschem in batch, in the light colours, for
# the datasheet; a schematic without its drawing fails the step
svg:
	@test -n "$(wildcard build/xschem/*.sch)" || \
		{ echo "svg: no schematic in build/xschem (run make schematic)" >&2; exit 1; }
	rm -rf build/svg.part && mkdir -p build/svg.part $(HOME)/.xschem
	cd build/xschem && xschem -q -x -r --rcfile $(XSCHEMRC) --tcl "set dark_colorscheme 0" \
		--command 'foreach f [lsort [glob *.sch]] { xschem load [file normalize $$f]; xschem zoom_full; xschem print svg $(CURDIR)/build/svg.part/[file rootname $$f].svg }; exit' \
		$(DESIGN).sch > $(CURDIR)/build/svg.part/xschem.log 2>&1 || \
		{ echo "svg: xschem failed (build/svg.part/xschem.log)" >&2; exit 1; }
	@for sch in build/xschem/*.sch; do cell=$$(basename $$sch .sch); \
		grep -q "</svg>" build/svg.part/$$cell.svg 2>/dev/null || \
			{ echo "svg: no drawing of $$cell (build/svg.part/xschem.log)" >&2; exit 1; }; done
	rm -rf build/svg && mv build/svg.part build/svg

simulate:
	$(NESTER) simulate $(DESIGN)

trim:
	$(NESTER) trim $(DESIGN)

report:
	$(NESTER) report $(DESIGN)

# The Monte Carlo run takes minutes, so neither all nor test runs it.
# SAMPLES sets another count than the command's 200, FIRST another first
# seed than 1. A run of the datasheet's 200 samples from seed 1 leaves its
# summary in doc/$(DESIGN).mc.txt, which is committed.
mc:
	$(NESTER) mc $(DESIGN) $(if $(SAMPLES),-samples $(SAMPLES)) $(if $(FIRST),-first $(FIRST))
	$(if $(SAMPLES)$(FIRST),,cp build/mc/$(DESIGN).txt doc/$(DESIGN).mc.txt)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

margins:
	$(NESTER) margins $(DESIGN)

predict:
	$(NESTER) predict $(DESIGN)

# The predictions, moved by the wiring of the extracted netlist, against the
# figures of the last sign-off run, measured on that netlist. The table is
# committed as doc/$(DESIGN).extracted.txt, which the hand-analysis report
# reads; make test fails when its own run's table differs from that copy.
predict-extracted:
	$(NESTER) predict $(DESIGN) -extracted

extracted-table:
	@cmp build/sim/$(DESIGN).extracted.txt doc/$(DESIGN).extracted.txt || \
		{ echo "extracted-table: build/sim/$(DESIGN).extracted.txt differs from doc/$(DESIGN).extracted.txt" >&2; exit 1; }

# miller_opamp reads the sizing and tt simulation of hnmc_opamp. Its views get
# their own folder, because the schematic step replaces its output folder.
MILLER_DIR := build/miller_opamp

miller:
	$(NESTER) size miller_opamp -limits signoff/hnmc_opamp.limits.toml
	$(NESTER) schematic miller_opamp -out $(MILLER_DIR)/xschem
	$(call netlist_views,$(MILLER_DIR)/xschem,$(MILLER_DIR))

factor:
	$(NESTER) factor hnmc_opamp miller_opamp -benches "hnmc_opamp build/benches miller_opamp $(MILLER_DIR)/benches"

layout:
	$(NESTER) layout $(DESIGN)

# The LEF of the top cell, written by Magic from its GDS; committed as
# views/lef/$(DESIGN).lef, which sign-off's lef check judges and its
# rebuilt check holds equal to this one
lef:
	$(NESTER) lef $(DESIGN)

# The committed Verilog-A model, compiled by OpenVAF for sign-off's model
# bench
model:
	$(NESTER) model $(DESIGN)

# The model and the datasheet from the last sign-off run's figures, into
# build; make test holds them equal to the committed copies
VIEWS := views/veriloga/$(DESIGN).va views/veriloga/$(DESIGN)_corners.spice \
	doc/datasheet_$(DESIGN).rst doc/datasheet/bode.svg doc/datasheet/step.svg \
	doc/datasheet/floorplan.svg doc/datasheet/schematic.svg

views:
	$(NESTER) views $(DESIGN)

views-check:
	@status=0; for view in $(VIEWS); do \
		cmp build/$$view $$view || { echo "views-check: build/$$view is missing or differs from $$view" >&2; status=1; }; \
	done; exit $$status

# Nearby specifications, each sized and, if taken, simulated at tt with its
# predictions held (designs/$(DESIGN)/sweep.tcl), into build/sweep
sweep:
	$(NESTER) sweep $(DESIGN)

# The tables step against the same decks run bare by ngspice, three paired
# runs; a benchmark, not a test
bench:
	$(NESTER) tables -bench 3

# A picture of the top cell for the datasheet
picture:
	@test -f build/gds/$(DESIGN).gds || \
		{ echo "picture: no build/gds/$(DESIGN).gds (run make layout)" >&2; exit 1; }
	mkdir -p build/doc
	$(PYTHON) lib/nester/picture.py build/gds/$(DESIGN).gds build/doc/$(DESIGN).png

# The pins, and the inner nets that benches probe, which under a layout
# fault can be probed only where the top cell labels them
PINS   := vdd vss inp inn out ibias trim0 trim1 trim2
PROBED := n1 n2a n2b gp gn ds dr cs5

check-labels:
	@test -f build/gds/$(DESIGN).gds || \
		{ echo "check-labels: no build/gds/$(DESIGN).gds (run make layout)" >&2; exit 1; }
	$(PYTHON) checks/labels.py build/gds/$(DESIGN).gds $(PINS) $(PROBED)

check-latchup:
	@test -n "$(wildcard build/gds/*.gds)" || \
		{ echo "check-latchup: no GDS in build/gds (run make layout)" >&2; exit 1; }
	status=0; for gds in build/gds/*.gds; do \
		$(PYTHON) checks/latchup.py $$gds || status=1; \
	done; exit $$status

check-wide-metal:
	@test -n "$(wildcard build/gds/*.gds)" || \
		{ echo "check-wide-metal: no GDS in build/gds (run make layout)" >&2; exit 1; }
	status=0; for gds in build/gds/*.gds; do \
		$(PYTHON) checks/wide_metal.py $$gds || status=1; \
	done; exit $$status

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
	$(MAKE) margins || status=1; \
	$(MAKE) predict || status=1; \
	$(MAKE) sweep || status=1; \
	$(MAKE) factor || status=1; \
	$(MAKE) check-rings || status=1; \
	$(MAKE) check-latchup || status=1; \
	$(MAKE) check-wide-metal || status=1; \
	$(MAKE) check-labels || status=1; \
	$(MAKE) picture || status=1; \
	$(MAKE) signoff || status=1; \
	$(MAKE) predict-extracted || status=1; \
	$(MAKE) extracted-table || status=1; \
	$(MAKE) views || status=1; \
	$(MAKE) views-check || status=1; \
	echo "---- open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
