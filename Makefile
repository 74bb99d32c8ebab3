# Jervale build and test
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF ?= signoff
CONFIG := signoff/jervale.toml
# each drawn tile and the core checked on their own: DRC, LVS, their own row and planted faults
TILE_CONFIGS := signoff/jervale_column.toml signoff/jervale_rowtile.toml signoff/jervale_wcol.toml signoff/jervale_replica.toml \
	signoff/jervale_core.toml

GENERATED := cells/jervale_macro.spice \
	cells/jervale_core.spice \
	cells/jervale_array.spice \
	benches/macro_rw_stimulus.inc \
	benches/macro_power_stimulus.inc \
	benches/vref_recovery.sp \
	benches/macro_standby.sp

.PHONY: all build layout implants check-generated sim test test-unit signoff crossings doe clean FORCE

all: build layout

# generated files are made again on every build and must equal the committed ones
FORCE:

build: $(GENERATED)

cells/jervale_macro.spice cells/jervale_core.spice cells/jervale_array.spice: cells/gen_macro.py FORCE
	$(PYTHON) cells/gen_macro.py $@

benches/%_stimulus.inc: measure/march.py FORCE
	$(PYTHON) measure/march.py stimulus $* $@

benches/vref_recovery.sp benches/macro_standby.sp: benches/gen_decks.py measure/vref_recovery.py FORCE
	$(PYTHON) benches/gen_decks.py $(basename $(notdir $@)) $@

# every drawn tile and assembly, written under build/gds and never committed
LAYOUT_SCRIPTS := layout/jervale_column.py layout/rowtile.py layout/wcol.py layout/replica.py layout/jervale_core.py

layout: FORCE
	@for script in $(LAYOUT_SCRIPTS); do echo "$(LAYOUT_PYTHON) $$script"; $(LAYOUT_PYTHON) $$script || exit 1; done

# the kit's implant enclosure (nsd.5a, psd.5a) and p+ tap to n-well (diff/tap.11) rules, which
# signoff's decks leave out, on every drawn tile and the core
DRAWN_GDS := $(patsubst signoff/%.toml,build/gds/%.gds,$(TILE_CONFIGS))

implants: layout
	$(LAYOUT_PYTHON) layout/implant_check.py $(DRAWN_GDS)

# whole macro, march at typical
sim: build layout
	$(SIGNOFF) sim $(CONFIG) macro_rw --corner tt

test-unit:
	$(PYTHON) -m pytest -q tests doe/tests

signoff: build layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(TILE_CONFIGS); do echo "$(SIGNOFF) run $$config"; $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) run $(CONFIG)

check-generated: build
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
	    git diff --exit-code -- $(GENERATED) || { echo "generated files differ from the committed ones"; exit 1; }; \
	fi
	$(PYTHON) -m doe check

test: check-generated test-unit implants signoff

# each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: build layout
	$(PYTHON) benches/crossings.py -j 2

doe:
	$(PYTHON) -m doe run
	$(PYTHON) -m doe apply

clean:
	rm -rf build

.PHONY: datasheet factorial

# datasheet figures outside CI: characterisation runs, their record in doc/characterisation.md, and the plots
datasheet: build layout
	$(PYTHON) characterise/setup_hold.py -j 3
	$(PYTHON) characterise/run.py -j 3
	$(SIGNOFF) sim characterise/jervale_characterise.toml sense_offset --corner ff --samples 30 -j 3 --out build/characterise/sense_offset
	$(PYTHON) characterise/record.py
	$(PYTHON) doc/plots.py charts
	$(LAYOUT_PYTHON) doc/plots.py layout

# all 64 threshold assignments at typical against the L8 prediction, outside CI; writes a section of doc/threshold_assignment.md
factorial:
	$(PYTHON) -m doe factorial --workers 3

.PHONY: bist flow

# self-test controller against the model, and its reset test
bist:
	$(PYTHON) bist/run.py bench
	$(PYTHON) bist/run.py reset

# the controller through the stock OpenROAD flow, work folder under build/bist
flow:
	$(PYTHON) bist/run.py flow
