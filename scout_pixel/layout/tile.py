# ==========================================================================
# tile.py : column_tile, 32 pixels abutted with their straps
# ==========================================================================

from pathlib import Path

from scout_pixel import design
from scout_pixel.layout.cell import EPILOGUE, GDS as PIXEL_GDS, PROLOGUE, Pixel, run_magic
from scout_pixel.layout.devices import VCORE_WIDTH, LayoutError, snap
from scout_pixel.layout.routing import VIA, Tcl

TOP    = "column_tile"
TCL    = Path("build/magic/column_tile.tcl")
DRAWN  = Path("build/gds/column_tile_drawn.gds")
GDS    = Path("build/gds/column_tile.gds")
FILL   = Path("build/fill/column_tile.json")
PIXELS = 32
SHARED = ("VDDA", "VCORE", "VSS", "VOFF", "COL")
OWN    = ("ROW", "ROW_PREV", "VSOURCE", "VCASC", "ANODE")

# met5 straps
M5_SPACE    = 1.60          # met5.2
M5_WIDTH    = 1.60          # met5.1
M5_EDGE     = 0.80          # half of M5_SPACE, so that tiles abut side by side
VIA4_BLOCK  = 4.00          # via4 arrays from met5 to the pixel's met4
VIA4_GAP    = 1.00
VCORE_STRAP = 4.40          # between the pads; keeps the tile's met5 under the kit's 76 %
MARGIN      = 1.30          # beside the pixels, for the VCORE strip past the pads
VCORE_VIAS  = 4             # via4 landings on the VCORE bus in each segment

# met4 beside the pixel's VSS bus, in the margin, 0.45 um short of the
# tile's edge: the full margin took met4 to 60.7 % in 8 of the 18 density
# windows, against the kit's 60 %
VSS_EDGE    = 0.45


def ports(pixels=PIXELS):
    """Port order of the tile: shared supplies, then each pixel's own lines."""
    names = list(SHARED)
    for index in range(pixels):
        names += [f"{name}_{index}" for name in OWN]
    return tuple(names)


class ColumnTile:
    """A column of led_pixel instances, pixel 0 at the top edge, where the
    supplies are fed.

    VDDA takes met5 over the left of the column, as wide as the anode pads
    allow, with via4 arrays onto the pixel's VDDA met4 in every row. VCORE
    takes a met5 strip right of the pads for the whole column, in a margin
    beside the pixels, and widens between the pads of two pixels, where
    via4 lands on the pixel's VCORE bus. VSS widens the pixel's met4 bus
    into the margin, under the strip; VOFF and COL stay on the pixel's met4
    buses.
    """

    def __init__(self, point, pixels=PIXELS):
        if pixels < 1:
            raise LayoutError("a tile holds at least one pixel")
        self.pixels = pixels
        self.pixel = Pixel(point)
        self.pixel.draw()
        self.width = snap(self.pixel.width + MARGIN)
        self.pitch = self.pixel.height
        self.height = snap(pixels * self.pitch)
        self.ports = ports(pixels)
        self.tcl = Tcl()
        self.plan()

    def origin(self, index):
        return snap((self.pixels - 1 - index) * self.pitch)

    # ----------------------------------------------------------------------
    # straps
    # ----------------------------------------------------------------------

    def plan(self):
        p = self.pixel
        x0, y0, x1, y1 = p.pad
        self.band = (snap(y0 - M5_SPACE), snap(y1 + M5_SPACE))
        self.vdda_x = (M5_EDGE, snap(x0 - M5_SPACE))
        self.vcore_x = (snap(self.width - M5_EDGE - VCORE_STRAP), snap(self.width - M5_EDGE))
        self.strip_x = (snap(x1 + M5_SPACE), self.vcore_x[1])
        self.vss_x = (p.vss_x[0], snap(self.width - VSS_EDGE))
        for name, (left, right) in (("VDDA", self.vdda_x), ("VCORE", self.vcore_x),
                                    ("VCORE strip", self.strip_x)):
            if right - left < M5_WIDTH:
                raise LayoutError(f"the {name} strap is {right - left:.2f} um wide")
        if self.band[0] < 0:
            raise LayoutError("the anode pad is too close to the pixel's lower edge")

        # VCORE via4: the met4 landing overlaps the bus and grows left only,
        # because VSS runs 0.345 um right of it
        right = snap(p.vcore_cx + VCORE_WIDTH / 2)
        self.vcore_via_x = snap(right - VIA[4][1] / 2)
        reach = VIA[4][1] / 2 + VIA[4][3][0]
        if not self.vcore_x[0] <= self.vcore_via_x - reach < self.vcore_via_x + reach <= self.vcore_x[1]:
            raise LayoutError("the VCORE via4 falls outside its strap")

    def vdda_blocks(self):
        # via4 arrays inside the pixel's VDDA met4: its wide part and its neck
        p = self.pixel
        areas = [(p.vdda_x[0], 0.5, p.vdda_x[1], p.neck_y),
                 (p.neck_x[0], p.neck_y, p.neck_x[1], self.pitch)]
        blocks = []
        for x0, y0, x1, y1 in areas:
            x0, y0, x1, y1 = x0 + 0.4, y0 + 0.4, x1 - 0.4, y1 - 0.4
            columns = max(1, int((x1 - x0 + VIA4_GAP) // (VIA4_BLOCK + VIA4_GAP)))
            rows = max(1, int((y1 - y0 + VIA4_GAP) // (VIA4_BLOCK + VIA4_GAP)))
            width = (x1 - x0 - (columns - 1) * VIA4_GAP) / columns
            height = (y1 - y0 - (rows - 1) * VIA4_GAP) / rows
            if min(width, height) < VIA[4][1]:
                raise LayoutError("the pixel's VDDA met4 holds no via4")
            for column in range(columns):
                for row in range(rows):
                    left = x0 + column * (width + VIA4_GAP)
                    bottom = y0 + row * (height + VIA4_GAP)
                    blocks.append((snap(left + width / 2), snap(bottom + height / 2),
                                   snap(width - 0.1), snap(height - 0.1)))
        return blocks

    def vcore_segments(self):
        # one segment from above the pad of each pixel to below the pad of
        # the pixel above it, or to the tile's top edge
        segments = []
        low, high = self.band
        for index in range(self.pixels):
            y0 = self.origin(index)
            top = self.height if index == 0 else y0 + self.pitch + low
            segments.append((snap(y0 + high), snap(top)))
        return segments

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------

    def draw(self):
        t = self.tcl
        pixel_gds = Path(PIXEL_GDS).resolve()
        t.add(PROLOGUE.format(top=TOP).replace(f"load {TOP}", f"gds read {pixel_gds}\nload {TOP}"))

        t.comment("pixels, pixel 0 at the top")
        for index in range(self.pixels):
            t.add(f"place led_pixel pixel_{index} 0 0 {self.origin(index):.3f}")

        self.draw_vdda()
        self.draw_vcore()
        self.draw_vss()
        self.draw_labels()

        # the margin beside the pixels holds only the VCORE strip, so the
        # abutment box (235/4) gives the tile its full width
        t.comment("abutment box")
        t.add(f"box 0um 0um {self.width:.3f}um {self.height:.3f}um")
        t.add("property FIXED_BBOX [box values]")
        t.add(EPILOGUE.format(gds="$gds_path"))
        return t.text()

    def draw_vdda(self):
        t = self.tcl
        t.comment("VDDA strap on met5, via4 arrays onto each pixel's VDDA")
        x0, x1 = self.vdda_x
        t.rect("m5", x0, 0, x1, self.height)
        for index in range(self.pixels):
            y0 = self.origin(index)
            for x, y, width, height in self.vdda_blocks():
                t.via(4, x, y0 + y, width, height)

    def draw_vcore(self):
        t = self.tcl
        t.comment("VCORE strip past the pads and segments between them, via4 onto the VCORE bus")
        t.rect("m5", self.strip_x[0], 0, self.strip_x[1], self.height)
        x0, x1 = self.vcore_x
        for bottom, top in self.vcore_segments():
            t.rect("m5", x0, bottom, x1, top)
            margin = VIA[4][1] / 2 + VIA[4][3][1] + 0.2
            for k in range(VCORE_VIAS):
                y = snap(bottom + margin + (top - bottom - 2 * margin) * k / (VCORE_VIAS - 1))
                t.via(4, self.vcore_via_x, y)

    def draw_vss(self):
        # the pixel's VSS bus at its right edge, widened into the margin
        t = self.tcl
        t.comment("VSS bus widened on met4 into the margin")
        t.rect("m4", self.vss_x[0], 0, self.vss_x[1], self.height)

    def draw_labels(self):
        t = self.tcl
        p = self.pixel
        top = self.height
        t.comment("supplies and COL, labelled at the top edge")
        index = {name: self.ports.index(name) + 1 for name in self.ports}
        t.label("VDDA", "m5", self.vdda_x[0], top - 0.5, self.vdda_x[1], top, index["VDDA"])
        t.label("VCORE", "m5", self.strip_x[0], top - 0.5, self.strip_x[1], top, index["VCORE"])
        t.label("VSS", "m4", p.vss_x[0], top - 0.5, p.vss_x[1], top, index["VSS"])
        t.label("VOFF", "m4", p.voff_x[0], top - 0.5, p.voff_x[1], top, index["VOFF"])
        t.label("COL", "m4", p.col_cx - 0.2, top - 0.5, p.col_cx + 0.2, top, index["COL"])

        t.comment("row lines of each pixel at the left side, anodes on their pads")
        bus = 0.15
        for pixel in range(self.pixels):
            y0 = self.origin(pixel)
            for name, y in (("ROW", p.row_y), ("ROW_PREV", p.row_prev_y),
                            ("VSOURCE", p.vsource_y), ("VCASC", p.vcasc_y)):
                port = f"{name}_{pixel}"
                t.label(port, "m3", 0, y0 + y - bus, 0.4, y0 + y + bus, index[port])
            x0, y1, x1, y2 = p.pad
            cx, cy = (x0 + x1) / 2, (y1 + y2) / 2
            port = f"ANODE_{pixel}"
            t.label(port, "m5", cx - 0.5, y0 + cy - 0.5, cx + 0.5, y0 + cy + 0.5, index[port])


# --------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------

def write_tcl(point, path=TCL, gds=GDS, pixels=PIXELS):
    drawing = ColumnTile(point, pixels)
    text = drawing.draw().replace("$gds_path", str(Path(gds).resolve()))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return drawing


def main(design_path=design.DESIGN):
    from scout_pixel import fill
    tile = write_tcl(design.load(design_path), gds=DRAWN)
    print(f"wrote {TCL}")
    run_magic(TCL, DRAWN)
    try:
        found = fill.fill_gds(DRAWN, GDS, fill.LAYERS, TOP, FILL)
    except fill.FillError as error:
        raise LayoutError(f"fill: {error}") from error
    print(fill.summary(found))
    missed = [name for name, rows in found.items() if not all(row["met"] for row in rows)]
    if missed:
        raise LayoutError(f"fill leaves {', '.join(missed)} outside the kit's density limits")
    print(f"wrote {GDS} ({tile.width:.2f} x {tile.height:.2f} um)")
