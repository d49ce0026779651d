# alkali-lattice build, tests and sign-off

XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
STEP = scripts/step.sh
SIGNOFF_CONFIG = signoff/sram16x16.toml
ROUTES_SPICE = tests/cases/routes.spice

# Choose the interpreter: the one you name (make PYTHON=...), else python3 when it
# imports NumPy and pytest, else a virtual environment in build/venv.
VENV = $(CURDIR)/build/venv
# The search leaves out this checkout's own python3 on PATH, which only calls the choice.
SHIM = $(CURDIR)/build/python
ifeq ($(origin PYTHON),undefined)
PYTHON := $(shell PATH='$(subst $(SHIM):,,$(PATH))'; python3 -c 'import numpy, pytest' 2>/dev/null \
    && command -v python3 || echo $(VENV)/bin/python3)
endif
PYTHON_PATH := $(or $(shell command -v $(PYTHON)),$(PYTHON))
export PYTHON

# Put the chosen interpreter first on PATH as python3, so that the sign-off's bench
# scripts and commands and the make runs of its planted faults use it too.
export PATH := $(SHIM):$(PATH)
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

# Read the cell lists from the registry in sram/cells.py
CELLS_MK = build/cells.mk
ifeq ($(filter clean lock,$(MAKECMDGOALS)),)
include $(CELLS_MK)
endif

SOURCES = $(wildcard alkali_lattice/*.py alkali_lattice/*/*.py sram/*.py) sram/bitcell_choice.json $(ROUTES_SPICE)
GDS = $(CELLS:%=build/gds/%.gds)
NETLISTS = $(NETLISTED:%=build/netlist/%.spice)

.SECONDARY:
.PHONY: all interpreter layouts netlists schematics cuts ring test unit signoff lock png sizing bitcell-plots column-methods read-path cycle-times row-methods clean

all: layouts netlists
	@echo "Views:"
	@$(PYTHON) -m sram.cells views
	@echo "  layout pictures (make png): $(PICTURES:%=doc/%.png)"

# set up the interpreter and its python3 on PATH
interpreter: $(if $(filter $(VENV)/bin/python3,$(PYTHON)),$(VENV)/bin/python3)
	@mkdir -p $(SHIM)
	@printf '#!/bin/sh\nexec "%s" "$$@"\n' "$(PYTHON_PATH)" > $(SHIM)/python3.new
	@chmod +x $(SHIM)/python3.new
	@if cmp -s $(SHIM)/python3.new $(SHIM)/python3; then rm $(SHIM)/python3.new; \
	    else mv $(SHIM)/python3.new $(SHIM)/python3; echo "Python: $(PYTHON_PATH)"; fi

# Keep the system's NumPy where it has one, and install pytest beside it.
$(VENV)/bin/python3:
	@echo "Python: python3 cannot import NumPy and pytest, so they go into $(VENV)"
	python3 -m venv --system-site-packages $(VENV)
	$@ -c 'import numpy' 2>/dev/null || $@ -m pip install -q --disable-pip-version-check numpy
	$@ -m pip install -q --disable-pip-version-check pytest

$(CELLS_MK): sram/cells.py | interpreter
	@mkdir -p build
	$(PYTHON) -m sram.cells make > $@.new && mv $@.new $@

# Refuse an empty cell list, so that a registry that lists nothing cannot pass as built.
layouts: $(GDS)
	@test -n "$(CELLS)" || { echo "error: the registry in sram/cells.py lists no cell"; exit 1; }
netlists: $(NETLISTS)

# generate the Magic Tcl of a cell
build/tcl/%.tcl: $(SOURCES) | interpreter
	$(PYTHON) -m sram.cells write $* --tcl $@ --gds build/gds/$*.gds --mag-dir build/mag

# paint it in Magic and write GDS
build/gds/%.gds: build/tcl/%.tcl
	@rm -f $@
	$(PYTHON) -m alkali_lattice.magic $<
	@test -s $@ || { echo "error: Magic wrote no $@"; exit 1; }

# Netlist the schematic for LVS; xschem needs a .xschem folder in HOME. The symbols of
# our own cells are found in xschem/, and xschem copies the schematic behind each one it
# places into the netlist, so every netlist is written again when those files change.
OWN_SYMBOLS = $(wildcard xschem/*.sym)
build/netlist/%.spice: xschem/%.sch $(OWN_SYMBOLS) $(OWN_SYMBOLS:.sym=.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: xschem wrote no .subckt $* into $@"; exit 1; }

# type out the generated schematics again after a change to their scripts
schematics: | interpreter
	$(PYTHON) -m sram.cells schematics
	$(PYTHON) -m sram.row_bench

# check that every via of the routed cells is a pair of cuts
cuts: $(CUT_CELLS:%=build/gds/%.gds)
	@test -n "$(CUT_CELLS)" || { echo "error: the registry lists no cell for the cut check"; exit 1; }
	$(foreach cell,$(CUT_CELLS),$(PYTHON) scripts/check_cuts.py build/gds/$(cell).gds --min-vias $(VIAS_$(cell)) &&) true

# check the sense amplifier's guard ring against the counts worked out by hand
ring: build/gds/sense_amplifier.gds
	$(PYTHON) scripts/check_guard_ring.py $< --cell sense_amplifier --expected tests/cases/sense_amplifier_ring.toml

test: interpreter
	@$(STEP) build $(MAKE) --no-print-directory all
	@$(STEP) cut-check $(MAKE) --no-print-directory cuts
	@$(STEP) ring-check $(MAKE) --no-print-directory ring
	@$(STEP) unit-tests $(MAKE) --no-print-directory unit
	@$(STEP) signoff $(MAKE) --no-print-directory signoff

unit: | interpreter
	$(PYTHON) -m pytest -q tests

# print the wall time of every bench from its run folders, and fail if a bench did not run
BENCHES = bitcell offset column

signoff: | interpreter
	@signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "Bench wall times:"; $(PYTHON) scripts/bench_times.py $(BENCHES:%=--bench %) || status=1; \
	echo "Pending (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/  /'; \
	exit $$status

# copy the locked files for a developer; CI works from the committed copies
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# sweep the bitcell sizes through the bench on the schematic, then write the
# choice and the schematic's sizes; WORKERS=3 took 14 minutes on 6 cores, and
# REUSE=1 reads back the candidates that an earlier sweep finished
sizing: | interpreter
	$(PYTHON) -m sram.sizing --sweep --write --workers $(or $(WORKERS),1) $(if $(REUSE),--reuse) --table doc/bitcell_sweep.md

# run the bitcell bench without mismatch at the three 1.62 V corners and plot it
bitcell-plots: layouts netlists
	signoff sim $(SIGNOFF_CONFIG) bitcell --samples 0 --out build/bitcell_nominal
	$(PYTHON) scripts/plot_bitcell.py build/bitcell_nominal/spec/bitcell doc --label "(extracted, no mismatch)"

# Run the column bench's second methods once on the extracted cells, through a
# configuration in build/ that adds their two decks to the sign-off's. The held
# bitline levels are the column bench's at the flip, from the column guide.
METHODS_CONFIG = build/methods.toml
column-methods: layouts netlists
	@printf '%s\n' 'include = "$(SIGNOFF_CONFIG)"' 'name = "methods"' '[[bench]]' 'name = "column_write_flip"' \
	    'deck = "tests/cases/column_write_flip.sp"' '[[bench]]' 'name = "column_standby"' \
	    'deck = "tests/cases/column_standby.sp"' > $(METHODS_CONFIG)
	signoff sim $(METHODS_CONFIG) column_write_flip --corner ss_125C_1v62 --at bitline_low=0.112
	signoff sim $(METHODS_CONFIG) column_write_flip --corner tt_025C_1v98 --at bitline_low=0.138
	signoff sim $(METHODS_CONFIG) column_standby --corner ss_125C_1v62
	signoff sim $(METHODS_CONFIG) column_standby --corner tt_025C_1v98

# Measure the read path's numbers on the extracted cells: the bitline capacitances at
# tt, 1.62 V with a discharge as their second method, the cell's read current at the six
# corners, the enable's edge beside the bench's, and the offset with ideal bitline
# sources beside the bench's.
READ_PATH_CONFIG = tests/cases/read_path.toml
read-path: layouts netlists
	$(PYTHON) scripts/offset_ideal_deck.py benches/offset.sp build/offset_ideal.sp
	signoff sim $(READ_PATH_CONFIG) bitline_capacitance --corner tt_025C_1v62
	signoff sim $(READ_PATH_CONFIG) bitline_discharge --corner tt_025C_1v62
	signoff sim $(READ_PATH_CONFIG) cell_read_current
	signoff sim $(READ_PATH_CONFIG) enable_edge
	signoff sim $(READ_PATH_CONFIG) offset_ideal --samples 40

# Measure the word-line load and the driver's current at the slowest corner, for the
# hand estimate of the row bench's driver stage, and the stage delays at every corner, and run the row bench with two word
# lines coupled at tt, 1.62 V, where the glitch figure must rise above the bench's; then
# draw the row guide's timing diagram.
ROW_METHODS_CONFIG = tests/cases/row_methods.toml
row-methods: layouts netlists
	signoff sim $(ROW_METHODS_CONFIG) wordline_load --corner ss_125C_1v62
	signoff sim $(ROW_METHODS_CONFIG) wordline_driver --corner ss_125C_1v62
	signoff sim $(ROW_METHODS_CONFIG) row_stages
	signoff sim $(ROW_METHODS_CONFIG) row_coupled --corner tt_025C_1v62
	signoff sim $(ROW_METHODS_CONFIG) row_timing --corner tt_025C_1v62
	$(PYTHON) scripts/plot_row_timing.py build/signoff/row_methods.sim.row_timing/spec/row_timing/tt_025C_1v62/row_timing.txt \
	    doc/row_timing.svg --title "One read of word 5, then one write of word 10, extracted, tt, 1.62 V, 25 C"

# Time one write and one read at the slowest corner on the extracted pair, the eight-pair
# array and the trimmed array, one run at a time on two cores so that the wall times are clean.
CYCLE_CONFIG = build/cycle.toml
CYCLE_DECKS = cycle_pair cycle_array8 cycle_trimmed
cycle-times: layouts netlists
	@mkdir -p build/cycle
	@printf '%s\n' 'include = "$(SIGNOFF_CONFIG)"' 'name = "cycle"' \
	    $(foreach deck,$(CYCLE_DECKS),'[[bench]]' 'name = "$(deck)"' 'deck = "benches/$(deck).sp"') > $(CYCLE_CONFIG)
	@for deck in $(CYCLE_DECKS); do \
	    echo "$$deck: started $$(date +%T)"; \
	    /usr/bin/time -v -o build/cycle/$$deck.time taskset -c 0,1 \
	        signoff sim $(CYCLE_CONFIG) $$deck --corner ss_125C_1v62 --out build/cycle/$$deck || exit 1; \
	    echo "$$deck: $$(grep -o 'Elapsed (wall clock).*' build/cycle/$$deck.time)"; \
	done
	$(PYTHON) scripts/cycle_times.py $(CYCLE_DECKS:%=build/cycle/%)

# draw the layout pictures of the documents
png: $(PICTURES:%=build/gds/%.gds)
	for cell in $(PICTURES); do \
	    klayout -zz -r scripts/render_layout.py -rd gds=build/gds/$$cell.gds -rd cell=$$cell -rd png=doc/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
