# ==========================================================================
# Makefile : sizing, drawing and sign-off of led_pixel
# ==========================================================================

PYTHON     ?= python3
CONFIG     := signoff/led_pixel.toml

.PHONY: all design netlists benches layout build signoff test check check-long clean

all: design build signoff

# --------------------------------------------------------------------------
# Sizing and views
# --------------------------------------------------------------------------

design:
	$(PYTHON) -m scout_pixel equations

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
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "not long" tests

check: test build
	signoff run $(CONFIG)

# The 32-pixel supply deck takes many minutes on one thread.
check-long:
	$(PYTHON) -m pytest -q -p no:cacheprovider -m long tests

clean:
	rm -rf build
