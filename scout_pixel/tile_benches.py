# ==========================================================================
# tile_benches.py : column_tile bench decks from their templates
# ==========================================================================

from scout_pixel import benches, netlist
from scout_pixel.layout import tile

BENCHES = ("dc", "settle", "supply")

# --------------------------------------------------------------------------
# Supply bench timing, ns
# --------------------------------------------------------------------------
# The other pixels toggle every symbol from T_START and end ON; the droop
# and recovery edges start 1 ns into a symbol. In a second run they toggle
# to the end, so that they turn ON in the symbol of the droop and OFF in
# that of the recovery. The sequence is short, because the extracted tile
# runs at about 2.5 s of transient a nanosecond.

SYMBOL    = benches.SYMBOL
TOGGLES   = 6
T_START   = 5.0
T_DROOP   = T_START + (TOGGLES + 1) * SYMBOL + 1.0
T_RECOVER = T_DROOP + 3 * SYMBOL
T_STOP    = T_RECOVER - 1.0 + 3 * SYMBOL


# --------------------------------------------------------------------------
# Operating-point hints, V
# --------------------------------------------------------------------------
# The tile with every pixel ON at tt on the schematic (dc bench of the
# clean-clone CI of a630de7): VSOURCE 2.063, VCASC 1.536, IREF 1.455 and
# each anode 2.266. An OFF anode sits at VOFF.

HINTS = {"vsource": 2.06, "vcasc": 1.54, "iref": 1.46, "anode": 2.27}


def toggles():
    # ROW of the other pixels: ON (low) at first, then a change every symbol
    points, _ = benches.toggling(T_START, TOGGLES)
    return benches.pwl(points)


def values(point, pixels=tile.PIXELS):
    return benches.values(point) | {
        "pixels":         pixels,
        "tile_row":       toggles(),
        "tile_start":     f"{T_START:g}",
        "tile_droop":     f"{T_DROOP:g}",
        "tile_recover":   f"{T_RECOVER:g}",
        "tile_stop":      f"{T_STOP:g}",
        "op_hints":       HINTS,
    }


def render(point, bench, **overrides):
    template = netlist.environment().get_template(f"column_tile/{bench}.sp.j2")
    return template.render(**(values(point) | overrides))


def write(point, folder="benches/column_tile", cases="tests/cases/column_tile"):
    return benches.write_decks(lambda bench, **overrides: render(point, bench, **overrides),
                               BENCHES, {}, folder, cases)
