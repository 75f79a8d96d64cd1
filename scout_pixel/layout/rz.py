# ==========================================================================
# rz.py : rz_pixel assembly, two mirrored subpixels
# ==========================================================================

from pathlib import Path

from scout_pixel import design
from scout_pixel.layout.cell import EPILOGUE, PROLOGUE, Pixel, run_magic, write_tcl
from scout_pixel.layout.devices import (BAR, DEVICE_GAP, MV_TAP_DIFF, POLY_PAD, RES_SPACE,
                                        RES_URPM_X, RING_BOTTOM_INSET, RING_CONTACT, RING_INSET,
                                        RING_TAP, RING_WIDTH, TAP_WIDTH, VDDA_BAR, WELL_MV,
                                        WELL_PAD, Box, Device, Frame, LayoutError, devices,
                                        passives, snap)
from scout_pixel.layout.routing import Tcl

TOP   = "rz_pixel"
TCL   = Path("build/magic/rz_pixel.tcl")
GDS   = Path("build/gds/rz_pixel.gds")
PORTS = ("VDDA", "VCORE", "VSS", "VOFF", "VSOURCE", "VCASC", "VBOOST", "ROW", "ROW_PREV",
         "COL", "FORCE_A", "FORCE_B", "ANODE_A", "ANODE_B")
OWN   = ("ANODE", "CTRL", "FORCE")      # nets of one subpixel, named with its suffix

# a211o, kit layout in its own frame (um), turned clockwise like the a21o
A211O_CELL  = "sky130_fd_sc_hd__a211o_2"
A211O_WIDTH = 3.68
A211O_NWELL = (-0.19, 1.305, 3.87, 2.91)
PIN_X       = (0.67, 2.15)
PIN_A2      = (1.565, 1.16)
PIN_A1      = (2.065, 1.16)
PIN_B1      = (2.985, 1.16)
PIN_C1      = (3.51, 1.16)

# strip between the subpixels: level shifter and FORCE buses
STRIP       = 4.04           # HV n-wells of the strip and of the t1 rows keep 2 um
FORCE_X     = -0.80          # FORCE bus centre, in the subpixel's frame
LINK_X      = -1.62          # lsp gate riser, in the subpixel's frame
COL_OFFSET  = 0.60           # COL bus from the a211o origin
STACK_DROP  = 1.20           # COL and VCORE stacks below the a211o top
BOOST_RISE  = 0.70           # VBOOST bus above VSOURCE, clear of its via pads
JOIN_RISE   = 0.68           # VDDA join above the SEL line
COL_TRACK   = 0.48           # met2 join under the CL stack of t2's gate
VCORE_TRACK = 1.88           # met3 join between it and VCASC
VOFF_DROP   = 2.00           # met5 join of VOFF, below the cell top
BOOST = {"t1b": "t1b", "switch": "sw", "shift_n": "lsn", "shift_p": "lsp"}


# --------------------------------------------------------------------------
# Labels of two subpixels
# --------------------------------------------------------------------------

class Ports(tuple):
    # the shared drawing asks for led_pixel's port names; Labels numbers them
    def index(self, name):
        return super().index(name) if name in self else -1


class Labels(Tcl):
    """Tcl writer that names a subpixel's own nets with its suffix and
    labels the shared ports once, in subpixel B."""

    def __init__(self):
        super().__init__()
        self.suffix = ""
        self.pins = {}

    def label(self, name, layer, x0, y0, x1, y1, port=None):
        if name in OWN:
            name = f"{name}_{self.suffix}"
        elif self.suffix == "A":
            return
        index = PORTS.index(name) + 1 if name in PORTS else None
        box = super().label(name, layer, x0, y0, x1, y1, index)
        if index is not None:
            self.pins[name] = (layer, box)


# --------------------------------------------------------------------------
# rz_pixel
# --------------------------------------------------------------------------

class RzPixel(Pixel):
    """Subpixel A is subpixel B mirrored about the cell's centre line. Each
    holds led_pixel's floorplan with sw and t1b leading the t1 row and an
    a211o in place of the a21o; the strip between them holds one half of
    the level shifter and the FORCE bus of each subpixel."""

    ports        = Ports(PORTS)
    cell_nwell   = A211O_NWELL
    cell_width   = A211O_WIDTH
    pin_x        = PIN_X
    pin_row      = PIN_B1
    pin_row_prev = PIN_A1
    pin_col      = PIN_A2
    pin_force    = PIN_C1
    # half of met4.2 from the edge: subpixel A is mirrored, so both outer
    # edges carry a VSS bus and abutted cells put two of them side by side
    vss_edge     = 0.15

    def __init__(self, point):
        self.point = point
        self.logic = point["logic"]["cell"]
        if self.logic != A211O_CELL:
            raise LayoutError(f"the writer knows the pins of {A211O_CELL} only, not of {self.logic}")
        self.dev = devices(point)
        self.pas = passives(point)
        self.boost = {}
        for key, name in BOOST.items():
            entry = point["boost"][key]
            self.boost[name] = Device(name, entry["model"], float(entry["w"]),
                                      float(entry["l"]), int(entry["nf"]), "top")
        self.tcl = Labels()
        self.plan()
        self.plan_strip()

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------

    def upper_start(self, x0):
        sw, t1b = self.boost["sw"], self.boost["t1b"]
        sw.x = x0
        t1b.x = snap(sw.right + DEVICE_GAP)
        return snap(t1b.right + DEVICE_GAP)

    def plan_buses(self):
        super().plan_buses()
        # t1 starts right of the neck, so the wide part of VDDA reaches back to it
        self.vdda_x = (0.5, self.vdda_x[1])

    def t4_floor(self):
        # sw and t1b push t1 right, so t4 moves on to leave rc its place
        return self.well_upper_x1 + 2 * (RES_SPACE + RES_URPM_X) + 0.01

    def col_at(self):
        return snap(self.ax + COL_OFFSET), snap(self.ay - STACK_DROP)

    def vcore_stack_y(self):
        return snap(self.ay - STACK_DROP)

    def plan_strip(self):
        t1 = self.dev["t1"]
        sw, t1b = self.boost["sw"], self.boost["t1b"]
        lsn, lsp = self.boost["lsn"], self.boost["lsp"]
        sw.y = t1b.y = t1.y
        self.sel_y = sw.gate_y
        self.join_y = snap(self.sel_y + JOIN_RISE)
        self.vboost_y = snap(t1.gate_y + BOOST_RISE)

        # lsn on the substrate beside the ring; lsp above it with its VDDA
        # stripe on the centre line, shared with the other half's lsp
        lsn.x = snap(RING_INSET - 0.38 - lsn.width)
        lsn.y = self.dev["t2"].y
        self.strip_well_y0 = snap(lsn.gate_y + POLY_PAD + 0.4)
        lsp.x = snap(-STRIP / 2 - 0.145)
        # the n-tap straddles the centre line, so that both halves draw it alike
        self.strip_tap = Box(snap(-STRIP / 2 - 0.3), snap(self.strip_well_y0 + WELL_MV),
                             snap(-STRIP / 2 + 0.3), snap(self.strip_well_y0 + WELL_MV + TAP_WIDTH))
        lsp.y = snap(self.strip_tap.y1 + MV_TAP_DIFF)
        self.strip_well = Box(snap(lsp.x - WELL_MV), self.strip_well_y0,
                              snap(lsp.right + WELL_MV), snap(lsp.top + WELL_PAD))
        self.strip_vdda_y = snap(lsp.y + 0.6 * lsp.w)
        self.cross_y = (snap(lsp.gate_y + 0.6), snap(lsp.gate_y + 1.2))
        if self.cross_y[1] + 0.5 > self.sel_y:
            raise LayoutError("the level shifter reaches the SEL line")

        self.centre = snap(self.width + STRIP / 2)
        self.total_width = snap(2 * self.width + STRIP)
        self.origins = {"A": (snap(self.centre - STRIP / 2), True),
                        "B": (snap(self.centre + STRIP / 2), False)}

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------

    def draw(self):
        t = self.tcl
        t.add(PROLOGUE.format(top=TOP))
        bases = {name: device.name for name, device in
                 list(self.dev.items()) + list(self.pas.items()) + list(self.boost.items())}
        for suffix, (x, mirror) in self.origins.items():
            t.suffix = suffix
            for group in (self.dev, self.pas, self.boost):
                for name, device in group.items():
                    device.name = f"{bases[name]}_{suffix}"
            t.comment(f"subpixel {suffix}")
            frame = self.place(t, (x, 0.0), mirror, logic_name=f"U_{suffix}")
            t.comment("boost source, its switch and the level shifter half")
            for device in self.boost.values():
                for line in device.gencell(frame):
                    t.add(line)
            self.draw_wells()
            self.draw_ring()
            self.draw_lower_row()
            self.draw_upper_row()
            self.draw_ccomp()
            self.draw_logic()
            self.draw_buses()
            self.draw_anode()
            self.draw_passives()
            self.draw_boost()
            self.draw_strip()
        for group in (self.dev, self.pas, self.boost):
            for name, device in group.items():
                device.name = bases[name]
        t.suffix = ""
        t.frame = Frame()
        self.draw_cross()
        t.add(EPILOGUE.format(gds="$gds_path"))
        return t.text()

    pins_comment = "ROW, ROW_PREV, COL and FORCE pins"

    def draw_col_pin(self):
        t = self.tcl

        # COL jogs on met1 to its bus, clear of the other pins
        x, y = self.a21o(*self.pin_col)
        t.via(0, x, y)
        t.rect("m1", self.col_cx - 0.13, y - 0.13, x, y + 0.13)
        t.via(1, self.col_cx, y)
        t.rect("m2", self.col_cx - 0.16, y, self.col_cx + 0.16, self.col_y)
        t.stack(self.col_cx, self.col_y, 2, 4)

        # FORCE below the pins, then on met3 into the strip
        x, y = self.a21o(*self.pin_force)
        self.force_y = snap(y - 0.11)
        t.via(0, x, y)
        t.via(1, x, self.force_y)
        t.via(2, x, self.force_y)
        t.rect("m3", FORCE_X - 0.21, self.force_y - 0.15, x, self.force_y + 0.15)
        t.via(3, FORCE_X, self.force_y)

    def draw_boost(self):
        t = self.tcl
        t1 = self.dev["t1"]
        sw, t1b = self.boost["sw"], self.boost["t1b"]

        # sw: stripe 0 VDDA, stripe 1 NB; t1b: outer stripes NB, middle A
        t.comment("sw and t1b: VDDA, NB and node A bars")
        t.via(1, sw.stripes(0)[0], self.vdda_up_y, sy=VDDA_BAR)
        nb_y = snap(t1.y + 0.5 * t1.w)
        nb = sw.stripes(1) + t1b.stripes(0)
        t.rect("m2", min(nb) - 0.16, nb_y - BAR / 2, max(nb) + 0.16, nb_y + BAR / 2)
        for x in nb:
            t.via(1, x, nb_y, sy=BAR)
        a = t1b.stripes(1)[0]
        t.rect("m2", a - 0.16, self.a_up_y - BAR / 2, t1.stripes(1)[0], self.a_up_y + BAR / 2)
        t.via(1, a, self.a_up_y, sy=BAR)

        t.comment("VBOOST: t1b gate up to its bus")
        gate = self.gate_bar(t1b)
        x = snap(t1b.gate_span[0] + 0.15)
        if abs(x - self.pas["ccl"].contact_side) < 0.7:
            raise LayoutError("the VBOOST riser meets the VSS drop of ccl")
        t.via(1, x, gate)
        t.rect("m2", x - 0.15, gate, x + 0.15, self.vboost_y)
        t.via(2, x, self.vboost_y)
        t.rect("m3", 0, self.vboost_y - 0.15, self.width, self.vboost_y + 0.15)
        t.label("VBOOST", "m3", 0, self.vboost_y - 0.15, 0.4, self.vboost_y + 0.15)

        t.comment("SEL: sw gate to the strip")
        self.gate_bar(sw)
        x = sw.fingers_x()[0]
        t.via(1, x, self.sel_y)
        sel = self.boost["lsn"].stripes(1)[0]
        t.rect("m2", sel - 0.15, self.sel_y - 0.15, x, self.sel_y + 0.15)

        t.comment("CTRL: the drop from cn reaches the CTRL jog")
        jog = snap(self.ring_top + 0.35)
        drop = self.dev["t7"].fingers_x()[-1]
        x = snap(self.pas["cn"].contact_side)
        t.rect("m2", min(x, drop) - 0.15, jog - 0.15, max(x, drop) + 0.15, jog + 0.15)

        t.comment("VDDA: t1 row tap to the other subpixel")
        tap = (self.tap_left.x0 + self.tap_left.x1) / 2
        t.via(1, tap, self.join_y)
        t.rect("m2", -STRIP / 2, self.join_y - 0.2, tap + 0.16, self.join_y + 0.2)

    def draw_strip(self):
        t = self.tcl
        lsn, lsp = self.boost["lsn"], self.boost["lsp"]
        h = self.height

        t.comment("strip: VSS tap joined to the ring")
        self.tap(RING_TAP, RING_CONTACT, Box(-STRIP / 2, RING_BOTTOM_INSET,
                                             RING_INSET + RING_WIDTH,
                                             RING_BOTTOM_INSET + RING_WIDTH))

        t.comment("lsn: VSS to the tap, SEL up to the sw line")
        x = lsn.stripes(0)[0]
        t.rect("m1", x - 0.115, RING_BOTTOM_INSET + 0.2, x + 0.115, lsn.y + 0.3)
        x = lsn.stripes(1)[0]
        t.via(1, x, lsn.y + lsn.w / 2, sy=lsn.w - 0.8)
        t.rect("m2", x - 0.15, lsn.y + 0.4, x + 0.15, self.sel_y + 0.15)

        t.comment("FORCE bus to the lsn gate")
        gate = self.gate_bar(lsn, reach=(FORCE_X - 0.2, None))
        t.stack(FORCE_X, gate + 0.15, 1, 4)
        t.rect("m4", FORCE_X - 0.2, 0, FORCE_X + 0.2, h)
        t.label("FORCE", "m4", FORCE_X - 0.2, h - 0.5, FORCE_X + 0.2, h)

        t.comment("lsp in the strip well, VDDA to the bus, SEL to lsn")
        w = self.strip_well
        t.rect("nwell", w.x0, w.y0, w.x1, w.y1)
        self.tap("mvnsd", "mvnsc", self.strip_tap)
        x = lsp.stripes(0)[0]
        t.rect("m1", x - 0.115, self.strip_tap.y0 + 0.05, x + 0.115, lsp.y + 0.3)
        t.via(1, x, self.strip_vdda_y)
        t.via(2, x, self.strip_vdda_y)
        t.rect("m3", x - 0.19, self.strip_vdda_y - 0.15, 1.06, self.strip_vdda_y + 0.15)
        t.via(3, 0.85, self.strip_vdda_y)
        drain = lsp.stripes(1)[0]
        sel = lsn.stripes(1)[0]
        y = snap(lsp.y + 0.3 * lsp.w)
        t.via(1, drain, y)
        t.rect("m2", drain - 0.16, y - 0.13, sel + 0.15, y + 0.13)
        self.gate_bar(lsp, reach=(LINK_X - 0.115, None))

    def draw_cross(self):
        t = self.tcl
        c = self.centre
        lsn, lsp = self.boost["lsn"], self.boost["lsp"]
        gate = lsp.gate_y
        low, high = self.cross_y
        sel = STRIP / 2 + lsn.stripes(1)[0]       # SEL risers, from the centre
        link = STRIP / 2 + LINK_X                 # lsp gate risers, from the centre

        t.comment("bus bridges across the strip")
        for y in (self.vsource_y, self.vcasc_y, self.vboost_y, self.row_y, self.row_prev_y):
            t.rect("m3", c - STRIP / 2, y - 0.15, c + STRIP / 2, y + 0.15)

        t.comment("level shifter cross: SEL_B to lsp_A on met2, SEL_A to lsp_B on met3")
        t.rect("m1", c - link - 0.115, gate, c - link + 0.115, low)
        t.via(1, c - link, low)
        t.rect("m2", c - link - 0.16, low - 0.15, c + sel + 0.15, low + 0.15)
        t.rect("m1", c + link - 0.115, gate, c + link + 0.115, high)
        t.via(1, c + link, high)
        t.via(2, c + link, high)
        t.via(2, c - sel, high)
        t.rect("m3", c - sel - 0.19, high - 0.15, c + link + 0.19, high + 0.15)

        # COL takes met2, because met3 this low sits within capm.11 of the
        # Ccomp plates of the cell abutted below
        t.comment("COL of A joined to B on met2 below the cascode gate")
        left, right = self.origins["A"][0] - self.col_cx, self.origins["B"][0] + self.col_cx
        t.rect("m2", left - 0.19, COL_TRACK - 0.15, right + 0.19, COL_TRACK + 0.15)
        t.stack(left, COL_TRACK, 2, 4)
        t.stack(right, COL_TRACK, 2, 4)

        # the VCORE vias sit low on their track, clear of VCASC
        t.comment("VCORE of A joined to B on met3")
        left, right = self.origins["A"][0] - self.vcore_cx, self.origins["B"][0] + self.vcore_cx
        y = VCORE_TRACK
        t.rect("m3", left - 0.21, y - 0.15, right + 0.21, y + 0.15)
        t.via(3, left, y - 0.05)
        t.via(3, right, y - 0.05)

        t.comment("VOFF of A joined to B on met5 near the top")
        x = (self.voff_x[0] + self.voff_x[1]) / 2
        y = snap(self.height - VOFF_DROP)
        left, right = self.origins["A"][0] - x, self.origins["B"][0] + x
        t.rect("m5", left - 0.8, y - 0.8, right + 0.8, y + 0.8)
        t.via(4, left, y)
        t.via(4, right, y)


# --------------------------------------------------------------------------
# Entry point
# --------------------------------------------------------------------------

def main():
    pixel = write_tcl(design.load_rz(), TCL, GDS, cell=RzPixel)
    print(f"wrote {TCL}")
    run_magic(TCL, GDS)
    print(f"wrote {GDS} ({pixel.total_width:.2f} x {pixel.height:.2f} um)")

    from scout_pixel.layout import rz_array
    rz_array.main()
