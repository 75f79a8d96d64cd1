# ==========================================================================
# rz_array.py : rz_pixel cells abutted two by two
# ==========================================================================

from pathlib import Path

from scout_pixel import design
from scout_pixel.layout.cell import EPILOGUE, PROLOGUE, run_magic, write_tcl
from scout_pixel.layout.devices import LayoutError, snap
from scout_pixel.layout.routing import Tcl
from scout_pixel.layout.rz import GDS as CELL_GDS, RzPixel

TOP  = "rz_array"
TCL  = Path("build/magic/rz_array.tcl")
GDS  = Path("build/gds/rz_array.gds")
ROWS = 2
COLS = 2

# lines across the matrix, lines down it, and the substrate's one ground
ACROSS = ("ROW", "ROW_PREV", "VSOURCE", "VCASC", "VBOOST")
DOWN   = ("VDDA", "VCORE", "VOFF", "COL", "FORCE_A", "FORCE_B")
COMMON = ("VSS",)
OWN    = ("ANODE_A", "ANODE_B")


def net(name, row, col):
    """Array net of a cell's port at row and column."""
    if name in ACROSS:
        return f"{name}_{row}"
    if name in DOWN:
        return f"{name}_{col}"
    if name in COMMON:
        return name
    if name in OWN:
        return f"{name}_{row}_{col}"
    raise LayoutError(f"rz_array has no rule for the port {name}")


def ports(rows=ROWS, cols=COLS):
    names = list(COMMON)
    for col in range(cols):
        names += [f"{name}_{col}" for name in DOWN]
    for row in range(rows):
        names += [f"{name}_{row}" for name in ACROSS]
    for row in range(rows):
        for col in range(cols):
            names += [f"{name}_{row}_{col}" for name in OWN]
    return tuple(names)


class RzArray:
    """rz_pixel cells at their own pitch, row 0 at the top. Abutment joins
    the lines across a row and down a column; the array adds no metal."""

    def __init__(self, point, rows=ROWS, cols=COLS):
        if rows < 1 or cols < 1:
            raise LayoutError("an array holds at least one cell")
        self.rows, self.cols = rows, cols
        self.cell = RzPixel(point)
        self.cell.draw()
        self.pins = self.cell.tcl.pins
        missing = set(self.cell.ports) - set(self.pins)
        if missing:
            raise LayoutError(f"rz_pixel labels no {', '.join(sorted(missing))}")
        self.pitch = (self.cell.total_width, self.cell.height)
        self.width = snap(cols * self.pitch[0])
        self.height = snap(rows * self.pitch[1])
        self.ports = ports(rows, cols)
        self.tcl = Tcl()

    def origin(self, row, col):
        return snap(col * self.pitch[0]), snap((self.rows - 1 - row) * self.pitch[1])

    def draw(self):
        t = self.tcl
        cell_gds = Path(CELL_GDS).resolve()
        t.add(PROLOGUE.format(top=TOP).replace(f"load {TOP}", f"gds read {cell_gds}\nload {TOP}"))

        t.comment("cells, row 0 at the top")
        for row in range(self.rows):
            for col in range(self.cols):
                x, y = self.origin(row, col)
                t.add(f"place rz_pixel cell_{row}_{col} 0 {x:.3f} {y:.3f}")

        # each array net labelled once, on the first cell that carries it,
        # and VSS once a column, because only the substrate joins the columns
        t.comment("labels on the cells' own pins")
        index = {name: self.ports.index(name) + 1 for name in self.ports}
        done = set()
        for row in range(self.rows):
            for col in range(self.cols):
                x, y = self.origin(row, col)
                for name in self.cell.ports:
                    label = net(name, row, col)
                    key = (label, col) if name in COMMON else label
                    if key in done:
                        continue
                    done.add(key)
                    layer, (x0, y0, x1, y1) = self.pins[name]
                    t.label(label, layer, x + x0, y + y0, x + x1, y + y1, index[label])

        t.comment("abutment box")
        t.add(f"box 0um 0um {self.width:.3f}um {self.height:.3f}um")
        t.add("property FIXED_BBOX [box values]")
        t.add(EPILOGUE.format(gds="$gds_path"))
        return t.text()


# --------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------

def main():
    array = write_tcl(design.load_rz(), TCL, GDS, cell=RzArray)
    print(f"wrote {TCL}")
    run_magic(TCL, GDS)
    print(f"wrote {GDS} ({array.width:.2f} x {array.height:.2f} um)")
