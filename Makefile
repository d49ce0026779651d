# alkali-lattice build, tests and sign-off

PYTHON ?= python3
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STEP = scripts/step.sh
SIGNOFF_CONFIG = signoff/sram16x16.toml

# Cells with a layout generator and a schematic
CELLS = bitcell_6t bitcell_array_16x16 sense_amplifier \
	demo_mos_stack demo_mos_parallel demo_tap_strip demo_matched_pair demo_matched_pair_abba \
	demo_guard_ring demo_array_tiler $(ROUTE_CELLS)
ROUTE_CELLS = route_straight route_straight_cuts route_straight_fillhcut route_straight_fillvcut \
	route_left route_right route_vertical route_vertical_antenna route_u_left route_u_right \
	route_u_top route_u_bottom route_strap route_strap_vertical route_trunk_branch route_trunk_branch_16
GENERATOR_bitcell_6t = sram.bitcell
GENERATOR_bitcell_array_16x16 = sram.bitcell_array
GENERATOR_demo_array_tiler = sram.bitcell_array
GENERATOR_demo_matched_pair = sram.demo_matched_pair
GENERATOR_demo_matched_pair_abba = sram.demo_matched_pair
GENERATOR_demo_guard_ring = sram.demo_guard_ring
GENERATOR_sense_amplifier = sram.sense_amplifier
$(foreach cell,$(ROUTE_CELLS),$(eval GENERATOR_$(cell) = sram.demo_routes))
generator = $(or $(GENERATOR_$(1)),sram.demo_cells)
arguments = $(if $(filter bitcell_6t,$(1)),,--cell $(1) --tcl-only)

# schematics typed out by the array generator and committed beside it
TYPED = bitcell_array_16x16 demo_array_tiler

# the route cells' schematics are the subcircuits of tests/cases/routes.spice; the cut
# check expects at least the vias that each route draws (route_straight stays on met1)
ROUTES_SPICE = tests/cases/routes.spice
VIAS_route_straight = 0
VIAS_route_straight_cuts = 4
VIAS_route_straight_fillhcut = 4
VIAS_route_straight_fillvcut = 4
VIAS_route_left = 3
VIAS_route_right = 3
VIAS_route_vertical = 2
VIAS_route_vertical_antenna = 6
VIAS_route_u_left = 2
VIAS_route_u_right = 2
VIAS_route_u_top = 2
VIAS_route_u_bottom = 2
VIAS_route_strap = 3
VIAS_route_strap_vertical = 3
VIAS_route_trunk_branch = 9
VIAS_route_trunk_branch_16 = 33

LIBRARY = $(wildcard alkali_lattice/*.py alkali_lattice/primitives/*.py alkali_lattice/route/*.py)
# the bitcell's sizes come from the sizing code and the sweep's choice
SIZING = sram/sizing.py sram/bitcell_choice.json
GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(filter-out $(TYPED:%=build/netlist/%.spice) $(ROUTE_CELLS:%=build/netlist/%.spice),$(CELLS:%=build/netlist/%.spice))

.SECONDARY:
.PHONY: all layouts netlists schematics cuts ring deps test unit signoff lock png sizing bitcell-plots clean
.SECONDEXPANSION:

all: layouts netlists
	@echo "Views:"
	@for cell in $(CELLS); do \
	    schematic=build/netlist/$$cell.spice; \
	    case " $(TYPED) " in *" $$cell "*) schematic=sram/$$cell.spice;; esac; \
	    case " $(ROUTE_CELLS) " in *" $$cell "*) schematic=$(ROUTES_SPICE);; esac; \
	    echo "  $$cell: build/gds/$$cell.gds, build/mag/$$cell.mag, $$schematic"; \
	done
	@echo "  layout pictures (make png): $(PICTURES:%=doc/%.png)"

layouts: $(GDS)
netlists: $(NETLISTS)

# generate the Magic Tcl of a cell
build/tcl/%.tcl: $$(subst .,/,$$(call generator,$$*)).py sram/bitcell.py $(LIBRARY) $(SIZING) $(ROUTES_SPICE)
	@mkdir -p build/tcl build/gds build/mag
	$(PYTHON) -m $(call generator,$*) $(call arguments,$*) --tcl $@ --gds build/gds/$*.gds --mag-dir build/mag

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

# type out the array schematics again after a change to their generator
schematics:
	for cell in $(TYPED); do $(PYTHON) -m sram.bitcell_array --cell $$cell --netlist sram/$$cell.spice || exit 1; done

# check that every via of the routed cells is a pair of cuts
CUT_CELLS = $(ROUTE_CELLS) sense_amplifier
VIAS_sense_amplifier = 55
cuts: $(CUT_CELLS:%=build/gds/%.gds)
	$(foreach cell,$(CUT_CELLS),$(PYTHON) scripts/check_cuts.py build/gds/$(cell).gds --min-vias $(VIAS_$(cell)) &&) true

# install the two packages that the tests and benches import, when they are missing
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# check the sense amplifier's guard ring against the counts worked out by hand
ring: build/gds/sense_amplifier.gds
	$(PYTHON) scripts/check_guard_ring.py $< --cell sense_amplifier --expected tests/cases/sense_amplifier_ring.toml

test: deps
	@$(STEP) build $(MAKE) --no-print-directory all
	@$(STEP) cut-check $(MAKE) --no-print-directory cuts
	@$(STEP) ring-check $(MAKE) --no-print-directory ring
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

# draw the layout pictures of the documents
PICTURES = bitcell_6t sense_amplifier demo_array_tiler demo_tap_strip demo_matched_pair demo_matched_pair_abba demo_guard_ring \
	$(ROUTE_CELLS)
png: $(PICTURES:%=build/gds/%.gds)
	for cell in $(PICTURES); do \
	    klayout -zz -r scripts/render_layout.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell -rd png=doc/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
