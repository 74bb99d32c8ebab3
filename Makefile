# Jervale build and test
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/jervale.toml

GENERATED := cells/jervale_macro.spice \
	cells/jervale_array.spice \
	benches/macro_rw_stimulus.inc \
	benches/macro_power_stimulus.inc

.PHONY: all build check-generated sim test test-unit signoff doe clean FORCE

all: build

# generated files are made again on every build and must equal the committed ones
FORCE:

build: $(GENERATED)

cells/jervale_macro.spice cells/jervale_array.spice: cells/gen_macro.py FORCE
	$(PYTHON) cells/gen_macro.py $@

benches/%_stimulus.inc: measure/march.py FORCE
	$(PYTHON) measure/march.py stimulus $* $@

# whole macro, march at typical
sim: build
	$(SIGNOFF) sim $(CONFIG) macro_rw --corner tt

test-unit:
	$(PYTHON) -m pytest -q tests doe/tests

signoff: build
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

check-generated: build
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
	    git diff --exit-code -- $(GENERATED) || { echo "generated files differ from the committed ones"; exit 1; }; \
	fi
	$(PYTHON) -m doe check

test: check-generated test-unit signoff

doe:
	$(PYTHON) -m doe run
	$(PYTHON) -m doe apply

clean:
	rm -rf build
