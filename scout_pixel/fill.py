# ==========================================================================
# fill.py : metal fill of a finished tile, by density window
# ==========================================================================

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

WINDOW = 70.0           # um, the kit's density step
EDGE   = 0.50           # fill to the tile's edge, so that tiles abut


class FillError(Exception):
    pass


@dataclass(frozen=True)
class Layer:
    name:    str
    drawn:   int             # GDS layer; datatypes 5, 10 and 44 are not metal
    fill:    tuple           # GDS layer and datatype of its fill
    least:   float           # density limits of the kit's density check
    most:    float
    squares: tuple           # fill squares, largest first; gap between them; clearance to drawn shapes
    gap:     float
    clear:   float
    avoid:   tuple = ()      # (layer, datatype, clearance) of other layers

# --------------------------------------------------------------------------
# Kit values: density limits as the kit's Magic density check takes them
# (li and met1 to met4 35 % to 60 %, met5 45 % to 76 %), fill layers as its
# KLayout density deck reads them. The met3 fill keeps clear of the MIM
# capacitor layer (capm, 89/44) by more than capm.11.
# --------------------------------------------------------------------------

LAYERS = {
    "li1":  Layer("li1",  67, (56, 28), 0.35, 0.60, (2.0, 1.0, 0.5, 0.3), 0.25, 0.25),
    "met1": Layer("met1", 68, (36, 28), 0.35, 0.60, (2.0, 1.0, 0.5), 0.30, 0.30),
    "met2": Layer("met2", 69, (41, 28), 0.35, 0.60, (2.0, 1.0, 0.5), 0.30, 0.30),
    "met3": Layer("met3", 70, (34, 28), 0.35, 0.60, (2.0, 1.0, 0.5), 0.45, 0.45, ((89, 44, 1.50),)),
    "met4": Layer("met4", 71, (51, 28), 0.35, 0.60, (2.0, 1.0, 0.5), 0.45, 0.45, ((89, 44, 1.50),)),
    "met5": Layer("met5", 72, (59, 28), 0.45, 0.76, (3.0,), 1.60, 1.60),
}
NOT_METAL = (5, 10, 44)


def drawn_region(layout, cell, layer):
    """Drawn shapes of a layer, flattened: every datatype but labels and cuts."""
    region = db.Region()
    for info in layout.layer_infos():
        if info.layer == layer.drawn and info.datatype not in NOT_METAL:
            region += db.Region(cell.begin_shapes_rec(layout.layer(info)))
    return region.merged()


def avoided_region(layout, cell, layer):
    region = db.Region()
    for number, datatype, clearance in layer.avoid:
        index = layout.find_layer(number, datatype)
        if index is not None:
            shapes = db.Region(cell.begin_shapes_rec(index))
            region += shapes.sized(int(round(clearance / layout.dbu)))
    return region


def windows(box, size):
    """Equal density windows over a box, none larger than size, so that
    no sliver is left at the top or the right."""
    found = []
    columns = max(1, math.ceil(box.width() / size - 1e-9))
    rows = max(1, math.ceil(box.height() / size - 1e-9))
    xs = [box.left + round(k * box.width() / columns) for k in range(columns + 1)]
    ys = [box.bottom + round(k * box.height() / rows) for k in range(rows + 1)]
    for row in range(rows):
        for column in range(columns):
            found.append(db.Box(xs[column], ys[row], xs[column + 1], ys[row + 1]))
    return found


def candidates(window, square, pitch, limit):
    # squares on a grid from the tile's origin, each in the window that holds its centre
    found = db.Region()
    first_x = math.ceil((window.left - square / 2) / pitch) * pitch
    first_y = math.ceil((window.bottom - square / 2) / pitch) * pitch
    for y in range(first_y, window.top, pitch):
        for x in range(first_x, window.right, pitch):
            centre = db.Point(x + square // 2, y + square // 2)
            if window.left <= centre.x < window.right and window.bottom <= centre.y < window.top:
                box = db.Box(x, y, x + square, y + square)
                if limit.contains(box.p1) and limit.contains(box.p2):
                    found.insert(box)
    return found


def fill_window(area, layer, dbu, limit, blocked, need):
    """Squares for one window, largest first, until their area reaches need."""
    placed = []
    total = 0
    gap = int(round(layer.gap / dbu))
    for size in layer.squares:
        if total >= need:
            break
        side = int(round(size / dbu))
        free = candidates(area, side, side + gap, limit).not_interacting(blocked)
        squares = list(free.each())
        count = min(len(squares), math.ceil((need - total) / (side * side)))
        step = len(squares) / count if count else 0
        chosen = [squares[int(k * step)] for k in range(count)]
        placed += chosen
        total += count * side * side
        blocked = blocked + db.Region(chosen).sized(gap)
    return placed, total


def fill_cell(layout, cell, names, window=WINDOW, edge=EDGE):
    """Adds fill to a cell on each named layer where a window is below the
    least density. Returns the densities before and after, by window."""
    dbu = layout.dbu
    box = cell.bbox()
    if box.empty():
        raise FillError(f"{cell.name} is empty")
    margin = int(round(edge / dbu))
    limit = db.Box(box.left + margin, box.bottom + margin, box.right - margin, box.top - margin)
    report = {}
    for name in names:
        if name not in LAYERS:
            raise FillError(f"no fill rule for layer {name}")
        layer = LAYERS[name]
        drawn = drawn_region(layout, cell, layer)
        if drawn.is_empty():
            raise FillError(f"{cell.name} has nothing drawn on {name}")
        blocked = drawn.sized(int(round(layer.clear / dbu))) + avoided_region(layout, cell, layer)
        target = layout.layer(*layer.fill)
        rows = []
        for area in windows(box, int(round(window / dbu))):
            whole = area.area()
            before = (drawn & db.Region(area)).area() / whole
            added = 0
            if before < layer.least:
                need = layer.least * whole - before * whole
                squares, added = fill_window(area, layer, dbu, limit, blocked, need)
                if (before * whole + added) > layer.most * whole:
                    raise FillError(f"fill would take {name} past {layer.most:.0%} in a window")
                for square in squares:
                    cell.shapes(target).insert(square)
                blocked = blocked + db.Region(squares).sized(int(round(layer.gap / dbu)))
            after = (before * whole + added) / whole
            rows.append({"window": [area.left * dbu, area.bottom * dbu,
                                    area.right * dbu, area.top * dbu],
                         "before": round(before, 4), "after": round(after, 4),
                         "met": after >= layer.least - 1e-9 and after <= layer.most + 1e-9})
        report[name] = rows
    return report


def fill_gds(source, target, names, top=None, report=None):
    source = Path(source)
    if not source.is_file():
        raise FillError(f"no layout at {source}")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise FillError(f"{source} is not a readable layout: {error}") from error
    cells = [layout.cell(index) for index in layout.each_top_cell()]
    if top is not None:
        cells = [cell for cell in cells if cell.name == top]
    if len(cells) != 1:
        raise FillError(f"{source} has no single top cell{'' if top is None else ' ' + top}")
    found = fill_cell(layout, cells[0], names)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    if report is not None:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(json.dumps(found, indent=1) + "\n")
    return found


def summary(found):
    lines = []
    for name, rows in found.items():
        least = min(row["after"] for row in rows)
        most = max(row["after"] for row in rows)
        missed = sum(1 for row in rows if not row["met"])
        lines.append(f"{name:5s} {least * 100:5.1f} % to {most * 100:5.1f} % after fill, "
                     f"{missed} of {len(rows)} windows outside the kit's limits")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scout_pixel.fill")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--layers", default="li1,met1,met2,met3,met4,met5")
    parser.add_argument("--top")
    parser.add_argument("--report")
    arguments = parser.parse_args(argv)
    try:
        found = fill_gds(arguments.source, arguments.target, arguments.layers.split(","),
                         arguments.top, arguments.report)
    except FillError as error:
        print(f"fill: {error}", file=sys.stderr)
        return 1
    print(summary(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
