# ==========================================================================
# Makefile : sizing, drawing and sign-off of led_pixel
# ==========================================================================

PYTHON     ?= python3
CONFIG     := signoff/led_pixel.toml

.PHONY: all design characterise refine sweep benchmark netlists benches layout build signoff test check clean

all: design build signoff

# --------------------------------------------------------------------------
# Sizing and views
# --------------------------------------------------------------------------

design:
	$(PYTHON) -m scout_pixel equations

# --------------------------------------------------------------------------
# Sizing study: minutes of ngspice, not part of check
# --------------------------------------------------------------------------

characterise: design
	$(PYTHON) -m scout_pixel characterise

refine: characterise
	$(PYTHON) -m scout_pixel refine
	$(PYTHON) -m scout_pixel netlist
	$(PYTHON) -m scout_pixel benches

sweep:
	$(PYTHON) -m scout_pixel sweep

benchmark:
	$(PYTHON) -m scout_pixel benchmark

netlists:
	$(PYTHON) -m scout_pixel netlist

benches:
	$(PYTHON) -m scout_pixel benches

layout: netlists
	$(PYTHON) -m scout_pixel layout

build: netlists benches

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

signoff: build
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

check: test build
	signoff run $(CONFIG)

clean:
	rm -rf build
