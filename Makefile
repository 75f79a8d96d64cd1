# ==========================================================================
# Makefile : sizing, drawing and sign-off of the pixel blocks
# ==========================================================================

PYTHON      ?= python3
KLAYOUT_PY  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG      := signoff/led_pixel.toml
RZ_CONFIG   := signoff/rz_pixel.toml
TILE_CONFIG := signoff/column_tile.toml
PIXEL_GDS   := build/gds/led_pixel.gds
RZ_GDS      := build/gds/rz_pixel.gds
RUNS        ?=
JOBS        ?= $(shell nproc)
RUNS_FLAG   = $(if $(RUNS),--runs $(RUNS)/$@)

# Benches whose rows are all met, judged on the schematic too. alternate
# waits for alternation_on (stretch, missed at ff_hot), powerup for power_up
# and supply for supply (signoff/pending); in rz_pixel, supply and powerup
# wait for theirs; in column_tile, settle and supply wait for settling,
# overshoot and supply.
SCHEMATIC      := dc settle isi
RZ_SCHEMATIC   := dc settle rz
TILE_SCHEMATIC := dc

.PHONY: all design characterise refine sweep benchmark netlists benches layout tile merged build guard-ring signoff schematic datasheet test check check-long crossings contacts clean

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
	$(PYTHON) -m scout_pixel characterise $(RUNS_FLAG)

refine: characterise
	$(PYTHON) -m scout_pixel refine $(RUNS_FLAG)
	$(PYTHON) -m scout_pixel netlist
	$(PYTHON) -m scout_pixel benches

sweep:
	$(PYTHON) -m scout_pixel sweep $(RUNS_FLAG)

benchmark:
	$(PYTHON) -m scout_pixel benchmark $(RUNS_FLAG)

netlists:
	$(PYTHON) -m scout_pixel netlist

benches:
	$(PYTHON) -m scout_pixel benches

layout: netlists
	$(PYTHON) -m scout_pixel layout

# the column tile from led_pixel's GDS, with its fill; apart from layout, so
# that a pixel fault's build does not draw the tile
tile: layout
	$(PYTHON) -m scout_pixel tile

# led_bias is signed off on this extraction, fingers merged; rz_bias has its own beside it
merged: layout
	$(PYTHON) -m scout_pixel extract

build: netlists benches layout tile merged

# --------------------------------------------------------------------------
# Checks
# --------------------------------------------------------------------------

guard-ring: layout
	$(KLAYOUT_PY) scout_pixel/guard_ring.py $(PIXEL_GDS)
	$(KLAYOUT_PY) scout_pixel/guard_ring.py $(RZ_GDS) --anode ANODE_A --anode ANODE_B

signoff: build
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) $(RZ_CONFIG)
	signoff run -j $(JOBS) $(TILE_CONFIG)

schematic: build
	signoff sim -j $(JOBS) $(CONFIG) $(SCHEMATIC) --schematic --out build/signoff/schematic
	signoff sim -j $(JOBS) $(RZ_CONFIG) $(RZ_SCHEMATIC) --schematic --out build/signoff/rz_schematic
	signoff sim -j $(JOBS) $(TILE_CONFIG) $(TILE_SCHEMATIC) --schematic --out build/signoff/tile_schematic

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider -m "not long" tests

check: test build guard-ring schematic
	signoff run -j $(JOBS) $(CONFIG)
	signoff run -j $(JOBS) $(RZ_CONFIG)
	signoff run -j $(JOBS) $(TILE_CONFIG)
	$(MAKE) contacts
	$(MAKE) datasheet

# led_pixel, rz_pixel and column_tile from the last sign-off and schematic runs
# in build; DATASHEET=doc for the committed ones
DATASHEET ?= build/datasheet
datasheet:
	$(PYTHON) -m scout_pixel datasheet --build build --out $(DATASHEET)

# The 32-pixel supply and settle decks take many minutes on one thread.
check-long: build
	$(PYTHON) -m pytest -q -p no:cacheprovider -m long tests

# The crossings study runs outside CI, on the extracted cells when present.
crossings: build
	signoff extract $(CONFIG) led_pixel led_bias
	$(PYTHON) -m scout_pixel crossings

# t5 contacts as drawn, on the settle run of the last sign-off at ss_cold
contacts:
	$(PYTHON) -m scout_pixel contacts --signoff build/signoff/led_pixel --out build/contacts

clean:
	rm -rf build
