# ==========================================================================
# tile_benches.py : column_tile bench decks from their templates
# ==========================================================================

from scout_pixel import benches, netlist
from scout_pixel.layout import tile

BENCHES = ("settle",)


def values(point, pixels=tile.PIXELS):
    return benches.values(point) | {"pixels": pixels}


def render(point, bench, **overrides):
    template = netlist.environment().get_template(f"column_tile/{bench}.sp.j2")
    return template.render(**(values(point) | overrides))


def write(point, folder="benches/column_tile", cases="tests/cases/column_tile"):
    return benches.write_decks(lambda bench, **overrides: render(point, bench, **overrides),
                               BENCHES, {}, folder, cases)
