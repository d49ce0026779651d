# alkali-lattice build, tests and sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STEP = scripts/step.sh
SIGNOFF_CONFIG = signoff/sram16x16.toml

# Cells with a layout generator and a schematic
CELLS = bitcell_6t mos_stack_demo mos_series_demo
GENERATOR_bitcell_6t = sram.bitcell
GENERATOR_mos_stack_demo = sram.demo_cells
ARGUMENTS_mos_stack_demo = --cell mos_stack_demo --tcl-only
GENERATOR_mos_series_demo = sram.demo_cells
ARGUMENTS_mos_series_demo = --cell mos_series_demo --tcl-only

LIBRARY = $(wildcard alkali_lattice/*.py alkali_lattice/primitives/*.py)
# the bitcell's sizes come from the sizing code and the sweep's choice
SIZING = sram/sizing.py sram/bitcell_choice.json
GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(CELLS:%=build/netlist/%.spice)

.SECONDARY:
.PHONY: all layouts netlists test unit signoff lock png sizing bitcell-plots clean
.SECONDEXPANSION:

all: layouts netlists
	@echo "Views:"
	@for cell in $(CELLS); do \
	    echo "  $$cell: build/gds/$$cell.gds, build/mag/$$cell.mag, build/netlist/$$cell.spice"; \
	done
	@echo "  layout picture: doc/bitcell_6t.png"

layouts: $(GDS)
netlists: $(NETLISTS)

# generate the Magic Tcl of a cell
build/tcl/%.tcl: $$(subst .,/,$$(GENERATOR_$$*)).py $(LIBRARY) $(SIZING)
	@mkdir -p build/tcl build/gds build/mag
	$(PYTHON) -m $(GENERATOR_$*) $(ARGUMENTS_$*) --tcl $@ --gds build/gds/$*.gds --mag-dir build/mag

# paint it in Magic and write GDS
build/gds/%.gds: build/tcl/%.tcl
	@rm -f $@
	$(PYTHON) -m alkali_lattice.magic $<
	@test -s $@ || { echo "error: Magic wrote no $@"; exit 1; }

# netlist the schematic for LVS; xschem needs a .xschem folder in HOME
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set lvs_netlist 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no .subckt $* into $@"; exit 1; }

test:
	@$(STEP) build $(MAKE) --no-print-directory all
	@$(STEP) unit-tests $(MAKE) --no-print-directory unit
	@$(STEP) signoff $(MAKE) --no-print-directory signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "Pending (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'; \
	exit $$status

# copy the locked files for a developer; CI works from the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# sweep the bitcell sizes through the bench on the schematic, then write the
# choice and the schematic's sizes; WORKERS=3 took 14 minutes on 6 cores, and
# REUSE=1 reads back the candidates that an earlier sweep finished
sizing:
	$(PYTHON) -m sram.sizing --sweep --write --workers $(or $(WORKERS),1) $(if $(REUSE),--reuse) --table doc/bitcell_sweep.md

# run the bitcell bench without mismatch at the three 1.62 V corners and plot it
bitcell-plots: layouts netlists
	signoff sim $(SIGNOFF_CONFIG) bitcell --samples 0 --out build/bitcell_nominal
	$(PYTHON) scripts/plot_bitcell.py build/bitcell_nominal/spec/bitcell doc --label "(extracted, no mismatch)"

png: build/gds/bitcell_6t.gds
	klayout -zz -r scripts/render_layout.py -rd gds=$< -rd cell=bitcell_6t -rd png=doc/bitcell_6t.png

clean:
	rm -rf build
