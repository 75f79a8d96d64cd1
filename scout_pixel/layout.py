# ==========================================================================
# layout.py : Magic Tcl writer and GDS build of led_pixel
# ==========================================================================

import math
import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from scout_pixel import design

TOP   = "led_pixel"
TCL   = Path("build/magic/led_pixel.tcl")
GDS   = Path("build/gds/led_pixel.gds")
PORTS = ("VDDA", "VCORE", "VSS", "VOFF", "VSOURCE", "VCASC",
         "ROW", "ROW_PREV", "COL", "ANODE")

GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def snap_away(value):
    # Magic rounds half-grid moves away from zero when it centres a device.
    steps = math.floor(abs(value) / GRID + 0.5 + 1e-9)
    return math.copysign(steps * GRID, value)


def um(value):
    return f"{snap(value):.3f}"


# --------------------------------------------------------------------------
# Rule values
# --------------------------------------------------------------------------

RING_WIDTH        = 0.50           # p-tap guard ring, with its li and met1
RING_TAP          = "psd"          # low-voltage p-tap, so that no HVI reaches the cell edge
RING_CONTACT      = "psc"
RING_INSET        = 0.315          # p-implant of two abutted rings 0.38 um apart
RING_BOTTOM_INSET = 0.125          # keeps the p-implant inside the cell
LATCHUP_REACH     = 14.0           # p-diffusion to n-tap, under the 15 um rule
TAP_WIDTH         = 0.44           # well tap strips
CONTACT           = 0.17
WELL_MV           = 0.33           # n-well around MV p-diffusion and MV n-tap
WELL_LV           = 0.18           # n-well around LV p-diffusion and n-tap
WELL_PAD          = 0.50           # generator n-well beyond the diffusion on the gate-contact side
WELL_SPACE        = 2.00           # MV n-well to any n-well of another net
WELL_EDGE         = 1.00           # n-well to cell edge, half of WELL_SPACE for abutment
PTAP_MVDIFF       = 0.76           # p-tap to MV diffusion inside an n-well
PTAP_NWELL        = 0.13
PTAP_MVNDIFF      = 0.38           # guard ring to MV n-diffusion
NDIFF_NWELL       = 0.34
NDIFF_MVWELL      = 0.43
MV_TAP_DIFF       = 0.27           # MV tap to MV diffusion
DEVICE_GAP        = 0.40           # diffusion of two devices side by side
ROW_GAP           = 0.50           # two rows of MV devices, poly ends face each other
A21O_WELL_GAP     = 0.70           # a21o origin to B well, so its n-well keeps WELL_SPACE
CELL_GAP          = 0.30           # generator device to kit cell
BAR               = 0.40           # met2 source and drain bars
BUS_M3            = 0.30           # horizontal buses
PAD_M3            = 0.50
ANODE_PAD         = 6.00           # met5 landing for the bumps
ANODE_M4          = 1.50
M4_SPACE          = 0.40           # met4 wider than 3 um keeps 0.4 um
M3_SPACE          = 0.30           # met3 to met3 (m3.2)
VDDA_STACK        = (1.0, 0.6)     # via2 and via3 arrays from the VDDA bars
VDDA_BAR          = 0.80
VDDA_PITCH        = 1.60
VCORE_WIDTH       = 0.80
VSS_WIDTH         = 0.90
COL_WIDTH         = 0.40
VOFF_WIDTH        = 1.00
CL_STRAP          = 1.20           # met4 riser of CL from t2's gate to the MIM top plates
VCASC_RISE        = 1.30           # VCASC bus above t2's gate bar, clear of the CL stack
MIM_PLATE_SPACE   = 1.20           # met3 bottom plate to other met3 (capm.2b)
MIM_CAPM_M3       = 1.34           # capm to unrelated met3 (capm.11)
MIM_SPACE         = 0.85           # capm of two capacitors
EDGE_M3           = 0.30           # plate to cell edge, so that an abutted pixel keeps capm.11
RES_SPACE         = 1.30           # resistor implant to n-well and to diffusion

# a21o, kit layout in its own frame (um); it is placed turned clockwise
A21O_WIDTH  = 3.22
A21O_HEIGHT = 2.72
A21O_NWELL  = (-0.19, 1.305, 3.41, 2.91)
A21O_RAIL   = 0.24       # half width of the VGND and VPWR met1 rails
A21O_CELL   = "sky130_fd_sc_hd__a21o_2"
PIN_X       = (0.67, 2.15)   # far end of the X spine, clear of the other pins
PIN_B1      = (1.63, 1.25)
PIN_A1      = (2.43, 0.55)
PIN_A2      = (2.97, 1.00)


# --------------------------------------------------------------------------
# Device geometry
# --------------------------------------------------------------------------

MODELS = {
    "sky130_fd_pr__pfet_g5v0d10v5": dict(thick=True,  pmos=True,  poly_gap=0.32,  min_effl=0.0),
    "sky130_fd_pr__nfet_g5v0d10v5": dict(thick=True,  pmos=False, poly_gap=0.275, min_effl=0.0),
    "sky130_fd_pr__pfet_01v8":      dict(thick=False, pmos=True,  poly_gap=0.32,  min_effl=0.185),
    "sky130_fd_pr__nfet_01v8":      dict(thick=False, pmos=False, poly_gap=0.275, min_effl=0.185),
}

GATE_TO_CONTACT = 0.145   # gate edge to diffusion contact centre
CONTACT_EDGE    = 0.145   # diffusion contact centre to diffusion edge
POLY_PAD        = 0.165   # half height of a poly contact with its surround
GATE_EXTENSION  = 0.13
MIN_ALLC        = 0.26    # below this length the generator staggers gate contacts
SPLIT_GAP       = 0.30


@dataclass
class Device:
    name:  str
    model: str
    w:     float
    l:     float
    nf:    int
    gate:  str = "top"
    x:     float = 0.0
    y:     float = 0.0
    spec:  dict = field(default_factory=dict)

    def __post_init__(self):
        if self.model not in MODELS:
            raise LayoutError(f"device {self.name}: no generator rule for {self.model}")
        self.spec = MODELS[self.model]

    # Thin devices get one instance per finger, because the generator
    # staggers the gate contacts of short fingers.
    @property
    def split(self):
        return not self.spec["thick"] and self.nf > 1 and self.l < MIN_ALLC

    @property
    def instances(self):
        return self.nf if self.split else 1

    @property
    def fingers(self):
        return 1 if self.split else self.nf

    @property
    def pitch(self):
        half = self.l / 2
        if self.fingers > 1:
            half = max(half, self.spec["min_effl"] / 2)
        return 2 * (snap_away(half) + GATE_TO_CONTACT)

    @property
    def instance_width(self):
        return self.fingers * self.pitch + 2 * CONTACT_EDGE

    @property
    def width(self):
        return self.instances * self.instance_width + (self.instances - 1) * SPLIT_GAP

    @property
    def top(self):
        return self.y + self.w

    @property
    def right(self):
        return self.x + self.width

    def instance_x(self, index):
        return self.x + index * (self.instance_width + SPLIT_GAP)

    def stripes(self, parity):
        found = []
        for index in range(self.instances):
            x0 = self.instance_x(index) + CONTACT_EDGE
            for k in range(self.fingers + 1):
                if k % 2 == parity:
                    found.append(snap(x0 + k * self.pitch))
        return found

    def fingers_x(self):
        centres = []
        for index in range(self.instances):
            x0 = self.instance_x(index) + CONTACT_EDGE + self.pitch / 2
            centres += [snap(x0 + k * self.pitch) for k in range(self.fingers)]
        return centres

    @property
    def gate_y(self):
        gap = self.spec["poly_gap"]
        return snap(self.top + gap) if self.gate == "top" else snap(self.y - gap)

    @property
    def gate_span(self):
        half = max(self.l / 2, 0.145)
        centres = self.fingers_x()
        return centres[0] - half, centres[-1] + half

    @property
    def contact_reach(self):
        return self.spec["poly_gap"] + POLY_PAD

    def centre_offset(self):
        # The generator centres the bounding box of diffusion and gate
        # contacts, so one-sided contacts shift the diffusion off the origin.
        contact = self.contact_reach
        upper = contact if self.gate == "top" else GATE_EXTENSION
        lower = contact if self.gate == "bottom" else GATE_EXTENSION
        return -snap_away((upper - lower) / 2)

    def gencell(self):
        lines = []
        topc, botc = (1, 0) if self.gate == "top" else (0, 1)
        for index in range(self.instances):
            name = f"{self.name}_{index}" if self.instances > 1 else self.name
            cx = self.instance_x(index) + self.instance_width / 2
            cy = self.y + self.w / 2 - self.centre_offset()
            lines.append(f"device {name} {self.model} {um(cx)} {um(cy)} "
                         f"w {self.w} l {self.l} nf {self.fingers} m 1 guard 0 "
                         f"topc {topc} botc {botc} full_metal 1")
        return lines


# --------------------------------------------------------------------------
# Passive devices
# --------------------------------------------------------------------------

# cap_mim_m3_1 generator, measured on its output: met3 reaches 0.20 um
# beyond capm on three sides and 1.66 um on the contact side, where a
# via3 column brings the bottom plate to a met4 strip; the top plate's
# met4 stays 0.195 um inside capm.
MIM_MODEL   = "sky130_fd_pr__cap_mim_m3_1"
MIM_M3      = 0.20
MIM_CONTACT = 1.66
MIM_TOP     = 0.195
MIM_STRIP   = (0.50, 0.02)       # contact strip, from the outer met3 edge
MIM_STRIP_Y = 0.14               # strip beyond capm in y

# res_xhigh_po_0p35 generator without its guard ring: urpm 1.27 um wide and
# 2.28 um beyond each half of the body; met1 heads start l/2 - 0.055 out.
RES_MODEL   = "sky130_fd_pr__res_xhigh_po_0p35"
RES_URPM_X  = 0.635
RES_URPM_Y  = 2.28
RES_HEAD    = 1.50               # via stack on each head, from the body end


@dataclass
class Mim:
    name:  str
    w:     float
    l:     float
    flip:  bool = False          # contact strip on the left
    x:     float = 0.0           # centre of the generator cell
    y:     float = 0.0

    @property
    def half_w(self):
        return (self.w + MIM_M3 + MIM_CONTACT) / 2

    @property
    def half_h(self):
        return self.l / 2 + MIM_M3

    def side(self, a, b):
        # frame x range (a, b), strip on the right, to layout x
        if self.flip:
            a, b = -b, -a
        return snap(self.x + a), snap(self.x + b)

    @property
    def m3(self):
        return Box(snap(self.x - self.half_w), snap(self.y - self.half_h),
                   snap(self.x + self.half_w), snap(self.y + self.half_h))

    @property
    def capm(self):
        x0, x1 = self.side(-self.half_w + MIM_M3, -self.half_w + MIM_M3 + self.w)
        return Box(x0, snap(self.y - self.l / 2), x1, snap(self.y + self.l / 2))

    @property
    def top_plate(self):
        c = self.capm
        return Box(c.x0 + MIM_TOP, c.y0 + MIM_TOP, c.x1 - MIM_TOP, c.y1 - MIM_TOP)

    @property
    def strip(self):
        x0, x1 = self.side(self.half_w - MIM_STRIP[0], self.half_w - MIM_STRIP[1])
        return Box(x0, snap(self.y - self.l / 2 - MIM_STRIP_Y), x1,
                   snap(self.y + self.l / 2 + MIM_STRIP_Y))

    @property
    def contact_side(self):
        # met3 between capm and the strip, free of capm, for a via2
        x0, x1 = self.side(-self.half_w + MIM_M3 + self.w, self.half_w - MIM_STRIP[0])
        return (x0 + x1) / 2

    def gencell(self):
        place = f"mim {self.name} {MIM_MODEL} h" if self.flip else f"device {self.name} {MIM_MODEL}"
        return [f"{place} {um(self.x)} {um(self.y)} w {self.w} l {self.l}"]


@dataclass
class Res:
    name:  str
    l:     float
    x:     float = 0.0
    y:     float = 0.0

    @property
    def half_h(self):
        return self.l / 2 + RES_URPM_Y

    @property
    def heads(self):
        # lower and upper via stack centres
        d = self.l / 2 + RES_HEAD
        return snap(self.y - d), snap(self.y + d)

    def gencell(self):
        return [f"device {self.name} {RES_MODEL} {um(self.x)} {um(self.y)} "
                f"l {self.l} guard 0 full_metal 1"]


def passives(point):
    pixel = point["pixel"]
    found = {}
    for name in ("rc", "ccl", "cn"):
        if name not in pixel:
            raise LayoutError(f"the design point has no pixel.{name}")
    for name in ("ccl", "cn"):
        entry = pixel[name]
        if entry["model"] != MIM_MODEL or int(entry["nf"]) != 1:
            raise LayoutError(f"{name} must be one {MIM_MODEL}, not {entry['model']}")
        found[name] = Mim(name, float(entry["w"]), float(entry["l"]))
    entry = pixel["rc"]
    if entry["model"] != RES_MODEL or int(entry["nf"]) != 1:
        raise LayoutError(f"rc must be one {RES_MODEL}, not {entry['model']}")
    found["rc"] = Res("rc", float(entry["l"]))
    return found


# --------------------------------------------------------------------------
# Tcl builder
# --------------------------------------------------------------------------

VIA = {
    # level: (type, size, lower pad grow x/y, upper pad grow x/y)
    0: ("mcon", 0.17, (0.0, 0.0),   (0.03, 0.06)),
    1: ("via1", 0.26, (0.0, 0.04),  (0.03, 0.0)),
    2: ("via2", 0.28, (0.05, 0.05), (0.05, 0.025)),
    3: ("via3", 0.32, (0.05, 0.0),  (0.005, 0.005)),
    4: ("via4", 1.18, (0.0, 0.0),   (0.12, 0.12)),
}
METAL = ("li", "m1", "m2", "m3", "m4", "m5")


class Tcl:
    def __init__(self):
        self.lines = []

    def add(self, line=""):
        self.lines.append(line)

    def comment(self, text):
        self.add()
        self.add(f"# {text}")

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.add(f"rect {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)}")

    def via(self, level, x, y, sx=None, sy=None):
        kind, size, lower, upper = VIA[level]
        hx = max(sx or size, size) / 2
        hy = max(sy or size, size) / 2
        self.rect(METAL[level], x - hx - lower[0], y - hy - lower[1],
                  x + hx + lower[0], y + hy + lower[1])
        self.rect(METAL[level + 1], x - hx - upper[0], y - hy - upper[1],
                  x + hx + upper[0], y + hy + upper[1])
        self.rect(kind, x - hx, y - hy, x + hx, y + hy)

    def stack(self, x, y, low, high, size=(None, None)):
        for level in range(low, high):
            self.via(level, x, y, *size)
            if level + 1 == 3 and high > 3:
                hx = max(PAD_M3, size[0] or 0) / 2
                hy = max(PAD_M3, size[1] or 0) / 2
                self.rect("m3", x - hx, y - hy, x + hx, y + hy)

    def label(self, name, layer, x0, y0, x1, y1, port=None):
        self.add(f"pin {name} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)} "
                 f"{'' if port is None else port}".rstrip())

    def text(self):
        return "\n".join(self.lines) + "\n"


PROLOGUE = """\
# ==========================================================================
# {top}.tcl : Magic build of {top}, written by scout_pixel layout
# ==========================================================================

drc off
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load {top} -silent
box 0 0 0 0

proc rect {{layer x0 y0 x1 y1}} {{
    box ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    paint $layer
}}

proc device {{name model x y args}} {{
    box 0 0 0 0
    magic::gencell sky130::$model $name {{*}}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent ${{x}}um ${{y}}um
    identify $name
    select clear
}}

proc mim {{name model orient x y args}} {{
    box 0 0 0 0
    magic::gencell sky130::$model $name {{*}}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def $orient child 0 0 parent ${{x}}um ${{y}}um
    identify $name
    select clear
}}

proc place {{cell name orient x y}} {{
    box ${{x}}um ${{y}}um ${{x}}um ${{y}}um
    getcell $cell $orient child 0 0 parent ${{x}}um ${{y}}um
    identify $name
    select clear
}}

proc pin {{name layer x0 y0 x1 y1 {{index {{}}}}}} {{
    box ${{x0}}um ${{y0}}um ${{x1}}um ${{y1}}um
    label $name c $layer
    if {{$index ne {{}}}} {{
        port make $index
    }}
}}
"""

EPILOGUE = """
# write
select top cell
gds write {gds}
quit -noprompt
"""


# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

GATES = {"t1": "top", "t2": "bottom", "t3": "bottom", "t4": "top", "t7": "top",
         "t5": "bottom", "t6": "top", "ccomp": "bottom"}


def devices(point):
    pixel = point["pixel"]
    found = {}
    for name, gate in GATES.items():
        entry = pixel[name]
        found[name] = Device(name, entry["model"], float(entry["w"]),
                             float(entry["l"]), int(entry["nf"]), gate)
    for name in ("t1", "t2", "t3", "ccomp"):
        if not found[name].spec["thick"] or not found[name].spec["pmos"]:
            raise LayoutError(f"{name} must be a thick-oxide pfet, not {found[name].model}")
    for name in ("t4", "t7"):
        if not found[name].spec["thick"] or found[name].spec["pmos"]:
            raise LayoutError(f"{name} must be a thick-oxide nfet, not {found[name].model}")
    if found["t5"].spec["thick"] or not found["t5"].spec["pmos"]:
        raise LayoutError(f"t5 must be a thin-oxide pfet, not {found['t5'].model}")
    if found["t6"].spec["thick"] or found["t6"].spec["pmos"]:
        raise LayoutError(f"t6 must be a thin-oxide nfet, not {found['t6'].model}")
    return found


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float


class Pixel:
    """Floorplan and drawing of one pixel.

    The ring band at the bottom holds the anode devices inside the p-tap
    ring: t2 and t3 in the lower row, t1 with t4 and t7 in the upper row,
    all p-devices in one n-well on VDDA. Above the ring, Ccomp sits in its
    own n-well on node B, and the logic strip at its right holds the a21o
    (turned clockwise, n-well away from Ccomp), t5 in the a21o n-well and
    t6 in the gap between the wells. rc sits on the substrate between the
    t1 well and t4, and the MIM capacitors ccl and cn stack over Ccomp with
    their top plates (CL) facing; VDDA narrows beside ccl and VOFF runs
    next to COL.
    """

    def __init__(self, point):
        self.point = point
        self.logic = point["pixel"]["logic"]["cell"]
        if self.logic != A21O_CELL:
            raise LayoutError(f"the writer knows the pins of {A21O_CELL} only, not of {self.logic}")
        self.dev = devices(point)
        self.pas = passives(point)
        self.tcl = Tcl()
        self.plan()

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------

    def plan(self):
        self.plan_ring_band()
        self.plan_top_band()
        self.plan_outline()
        self.plan_buses()
        self.plan_passives()

    def plan_ring_band(self):
        t1, t2, t3 = self.dev["t1"], self.dev["t2"], self.dev["t3"]
        t4, t7 = self.dev["t4"], self.dev["t7"]

        # left n-tap strip shared by both rows
        ring = RING_INSET + RING_WIDTH
        first = snap(max(ring + PTAP_MVDIFF, WELL_EDGE + WELL_MV))
        self.tap_left = Box(first, 0, snap(first + TAP_WIDTH), 0)
        x0 = snap(self.tap_left.x1 + MV_TAP_DIFF)

        # lower row: t2, t3
        low = snap(max(RING_BOTTOM_INSET + RING_WIDTH + PTAP_MVDIFF, WELL_EDGE + WELL_PAD))
        t2.x, t2.y = x0, low
        t3.x, t3.y = snap(t2.right + DEVICE_GAP), low
        self.row1_top = snap(low + max(t2.w, t3.w))

        # upper row: t1, n-tap, then t4 and t7 outside the well
        # rc stands beside t1 below the VSOURCE bus on t1's gate bar, so a
        # short t1 is lifted in its row until rc's upper head clears the bus
        t1.x = x0
        t1.y = snap(self.row1_top + ROW_GAP)
        rc = self.pas["rc"]
        self.rc_low_y = self.row1_top + WELL_MV + RES_SPACE + rc.half_h
        reach = self.rc_low_y + self.rc_head_clear(rc)
        t1.y = snap(t1.y + max(0.0, reach - t1.gate_y))
        tap = snap(t1.right + MV_TAP_DIFF)
        self.tap_upper = Box(tap, t1.y, snap(tap + TAP_WIDTH), t1.top)
        self.tap_left.y0, self.tap_left.y1 = low, t1.top

        # n-tap at the right end of the lower row, unless the upper row's
        # tap already reaches the far corner of t3 (latch-up rule, 15 um)
        reach = max(t3.right - self.tap_upper.x1, self.tap_upper.y0 - t3.y)
        self.tap_lower = None
        lower_right = t3.right
        if reach > LATCHUP_REACH:
            tap = snap(t3.right + MV_TAP_DIFF)
            self.tap_lower = Box(tap, low, snap(tap + TAP_WIDTH), self.row1_top)
            lower_right = self.tap_lower.x1
        self.well_upper_x1 = snap(self.tap_upper.x1 + WELL_MV)
        # t4's ANODE stripe must stand over t3, whose bar it drops to
        t4.x = snap(max(self.well_upper_x1 + NDIFF_NWELL,
                        t3.stripes(1)[0] - CONTACT_EDGE - t4.pitch))
        t7.x = snap(t4.right + DEVICE_GAP)
        t4.y = snap(t1.top - t4.w)
        t7.y = snap(t1.top - t7.w)

        # VDDA n-well and the ring top
        well_x0 = snap(self.tap_left.x0 - WELL_MV)
        self.well_vdda = [
            Box(well_x0, snap(low - WELL_PAD), snap(lower_right + WELL_MV),
                snap(self.row1_top + WELL_MV)),
            Box(well_x0, snap(low - WELL_PAD), self.well_upper_x1,
                snap(t1.top + WELL_PAD)),
        ]
        self.well_vdda_top = snap(t1.top + WELL_PAD)
        # rc's implant keeps 0.5 um from the ring above it
        self.ring_inner_top = snap(max(t1.top + PTAP_MVDIFF,
                                       self.well_vdda_top + PTAP_NWELL,
                                       t4.top + PTAP_MVNDIFF,
                                       self.rc_low_y + rc.half_h + 0.5))
        self.ring_top = snap(self.ring_inner_top + RING_WIDTH)
        self.ring_min_right = snap(max(lower_right + PTAP_MVDIFF,
                                       t7.right + PTAP_MVNDIFF) + ring)
        self.ring_min_width = snap(max(lower_right, self.well_upper_x1 - WELL_MV) + WELL_MV + WELL_EDGE)

    def plan_top_band(self):
        cc, t5, t6 = self.dev["ccomp"], self.dev["t5"], self.dev["t6"]

        # Ccomp in the B well, gate contacts below, n-tap strip above
        self.well_b_y0 = snap(max(self.well_vdda_top + WELL_SPACE, self.ring_top + PTAP_NWELL))
        cc.x = snap(WELL_EDGE + WELL_MV)
        cc.y = snap(self.well_b_y0 + WELL_PAD)
        self.tap_b = Box(cc.x, snap(cc.top + MV_TAP_DIFF), cc.right,
                         snap(cc.top + MV_TAP_DIFF + TAP_WIDTH))
        self.well_b = Box(WELL_EDGE, self.well_b_y0, snap(cc.right + WELL_MV),
                          snap(self.tap_b.y1 + WELL_MV))

        # a21o turned clockwise: its VGND side faces the B well and its
        # n-well starts WELL_SPACE from it. The strip keeps to the right
        # edge, above t4 and t7, when Ccomp is narrower than the ring band.
        strip = A21O_WELL_GAP + A21O_NWELL[1] + 2 * WELL_LV + t5.width + WELL_EDGE
        xb = snap(max(self.well_b.x1, max(self.ring_min_right, self.ring_min_width) - strip))
        self.ax = snap(xb + A21O_WELL_GAP)
        self.ay = snap(self.well_b_y0 + A21O_NWELL[2])
        self.lv_x0 = snap(self.ax + A21O_NWELL[1])
        if self.lv_x0 - xb < WELL_SPACE - 1e-6:
            raise LayoutError("a21o n-well is closer than 2 um to the B well")

        # t5 in the a21o n-well above the cell, VCORE tap above t5
        t5.x = snap(self.lv_x0 + WELL_LV)
        t5.y = snap(self.ay + CELL_GAP + t5.contact_reach + 0.02)
        self.tap_core = Box(t5.x, snap(t5.top + MV_TAP_DIFF), t5.right,
                            snap(t5.top + MV_TAP_DIFF + TAP_WIDTH))
        self.well_lv = Box(self.lv_x0, self.well_b_y0, snap(t5.right + WELL_LV),
                           snap(self.tap_core.y1 + WELL_LV))

        # t6 between the wells, gate contacts above
        t6.x = snap(self.ax - A21O_RAIL + 0.11)
        t6.y = snap(self.ay + CELL_GAP + GATE_EXTENSION + 0.16)
        if t6.x < xb + NDIFF_MVWELL or t6.right > self.lv_x0 - NDIFF_NWELL:
            raise LayoutError("t6 does not fit between the B well and the a21o n-well")

    def plan_outline(self):
        self.width = snap(max(self.well_lv.x1 + WELL_EDGE, self.ring_min_right,
                              self.ring_min_width))
        # the MIM plates sit above the ROW and ROW_PREV pin pads on met3
        pads = max(self.a21o(*PIN_B1)[1], self.a21o(*PIN_A1)[1]) + VIA[2][1] / 2 + VIA[2][3][1]
        self.cap_y0 = snap(pads + max(MIM_PLATE_SPACE, MIM_CAPM_M3 - MIM_M3))
        tallest = max(2 * cap.half_h for cap in (self.pas["ccl"], self.pas["cn"]))
        self.height = snap(max(max(self.well_b.y1, self.well_lv.y1) + WELL_EDGE,
                               self.cap_y0 + tallest + EDGE_M3))

    def plan_buses(self):
        t1, t4 = self.dev["t1"], self.dev["t4"]
        w = self.width
        self.voff_x = (snap(t4.x - 0.05), snap(t4.right + 0.05))

        # node A rises on met2 from t1 to the Ccomp gate
        cc = self.dev["ccomp"]
        lo = max(t1.x, cc.gate_span[0]) + 0.3
        hi = min(t1.right, cc.gate_span[1]) - 0.3
        if hi < lo:
            raise LayoutError("t1 and Ccomp do not overlap, so node A has no straight riser")
        self.a_rise_x = snap(min(t1.x + 0.62 * t1.width, hi))
        self.vcore_cx = snap(self.ax + A21O_HEIGHT)
        self.vss_x = (snap(w - VSS_WIDTH - 0.06), snap(w - 0.06))
        m4 = M4_SPACE

        # COL at the a21o A2 pin, or the nearest free place left of the
        # CTRL riser and right of the node A riser
        self.col_y = snap(self.ring_top + 1.0)
        half = COL_WIDTH / 2 + m4
        blocked = [(self.vcore_cx - VCORE_WIDTH / 2 - half, w)]
        pin = self.a21o(*PIN_A2)[0]
        self.col_cx = self.free_x(self.a_rise_x + 0.6, self.a21o(*PIN_X)[0] - 0.5,
                                  blocked, prefer=pin, what="COL bus")

        # VOFF next to COL, so that the MIMs have the band above the ring;
        # a met4 jog reaches t4
        x1 = snap(self.col_cx - COL_WIDTH / 2 - m4)
        self.voff_x = (snap(x1 - VOFF_WIDTH), x1)
        self.plan_caps()

        # ANODE landing over the t3 bar, clear of the met4 buses and of the
        # met3 link of node D; VDDA ends before it and before VOFF
        stripes = self.dev["t3"].stripes(1)
        lo, hi = min(stripes) + ANODE_M4 / 2, max(stripes) - ANODE_M4 / 2
        m4 = ANODE_M4 / 2 + M4_SPACE
        m3 = PAD_M3 / 2 + 0.3 + PAD_M3 / 2
        d_link = self.dev["t7"].stripes(1)[0]
        blocked = [(self.voff_x[0] - m4, self.voff_x[1] + m4),
                   (self.col_cx - COL_WIDTH / 2 - m4, self.col_cx + COL_WIDTH / 2 + m4),
                   (self.vcore_cx - VCORE_WIDTH / 2 - m4, self.vcore_cx + VCORE_WIDTH / 2 + m4),
                   (self.vss_x[0] - m4, w),
                   (d_link - m3, d_link + m3)]
        self.anode_x = self.free_x(lo, hi, blocked, prefer=self.voff_x[0] - m4,
                                   what="ANODE landing over t3")
        # VDDA leaves room for the CL riser under the top plate of ccl
        riser = self.pas["ccl"].top_plate.x1 - CL_STRAP - M4_SPACE - 0.2
        self.vdda_x = (snap(t1.x - 0.5), snap(min(t1.right - 0.05, self.anode_x - m4,
                                                  self.voff_x[0] - M4_SPACE, riser)))
        x0 = snap(max(self.vdda_x[1] + M4_SPACE, self.pas["ccl"].top_plate.x0 + 0.2))
        self.cl_x = (x0, snap(x0 + CL_STRAP))

        # met4 buses, in order across the cell
        buses = sorted([("VDDA", *self.vdda_x), ("CL", *self.cl_x),
                        ("ANODE", self.anode_x - ANODE_M4 / 2,
                                                   self.anode_x + ANODE_M4 / 2),
                        ("VOFF", *self.voff_x),
                        ("COL", self.col_cx - COL_WIDTH / 2, self.col_cx + COL_WIDTH / 2),
                        ("VCORE", self.vcore_cx - VCORE_WIDTH / 2, self.vcore_cx + VCORE_WIDTH / 2),
                        ("VSS", *self.vss_x)], key=lambda bus: bus[1])
        for (name0, left0, right), (name1, left, right1) in zip(buses, buses[1:]):
            space = M4_SPACE if max(right - left0, right1 - left) > 3.0 else 0.3
            if left - right < space - 1e-6:
                raise LayoutError(f"met4 {name0} and {name1} are {left - right:.2f} um apart")

    def plan_caps(self):
        ccl, cn = self.pas["ccl"], self.pas["cn"]

        # cn left of VOFF, ccl turned so that the two top plates face
        cn.x = snap(self.voff_x[0] - M4_SPACE - cn.half_w + MIM_STRIP[1])
        cn.y = snap(self.cap_y0 + cn.half_h)
        ccl.flip = True
        gap = max(MIM_PLATE_SPACE, MIM_CAPM_M3 - MIM_M3)
        ccl.x = snap(min(cn.m3.x0 - gap - ccl.half_w,
                         cn.capm.x0 - MIM_SPACE - (ccl.half_w - MIM_M3)))
        ccl.y = snap(self.cap_y0 + ccl.half_h)
        vcore_pad = self.vcore_cx - PAD_M3 / 2
        if cn.m3.x1 > vcore_pad - max(MIM_PLATE_SPACE, MIM_CAPM_M3 - MIM_M3):
            raise LayoutError("cn reaches the VCORE stack on met3")

    def plan_passives(self):
        ccl, cn, rc = self.pas["ccl"], self.pas["cn"], self.pas["rc"]
        t1, t2, t4 = self.dev["t1"], self.dev["t2"], self.dev["t4"]

        # VDDA narrows beside ccl, from below the plates to the cell top
        self.neck_x = (min(0.5, self.vdda_x[0]), snap(ccl.strip.x0 - M4_SPACE))
        self.neck_y = snap(min(ccl.strip.y0, cn.strip.y0) - 0.5)
        if self.neck_x[1] - self.neck_x[0] < 2.0:
            raise LayoutError("no room for VDDA beside ccl")
        top = ccl.top_plate
        if not (top.x0 <= self.cl_x[0] and self.cl_x[1] <= top.x1):
            raise LayoutError("the CL riser misses the top plate of ccl")
        g0, g1 = t2.gate_span
        if not (g0 <= self.cl_x[0] and self.cl_x[1] <= g1):
            raise LayoutError("the CL riser misses the gate bar of t2")
        if abs(ccl.contact_side - self.a_rise_x) < 0.6:
            raise LayoutError("the VSS drop of ccl meets the node A riser")

        # rc on the substrate between the t1 well and t4, VCASC bus below t2
        lo = self.well_upper_x1 + RES_SPACE + RES_URPM_X
        hi = t4.x - RES_SPACE - RES_URPM_X
        if hi < lo:
            raise LayoutError("no room for rc between the t1 well and t4")
        rc.x = snap((lo + hi) / 2)

        # beside the middle of t1, kept inside the row and below the VSOURCE bus
        low = self.rc_low_y
        high = min(self.ring_inner_top - 0.5 - rc.half_h, t1.gate_y - self.rc_head_clear(rc))
        if high < low:
            raise LayoutError("rc does not fit the upper row")
        rc.y = snap(min(max((t1.y + t1.top) / 2, low), high))
        self.vcasc_y = snap(t2.gate_y + VCASC_RISE)

    @staticmethod
    def rc_head_clear(rc):
        # rc's centre to the VSOURCE bus centre: upper head, its met3 pad,
        # the met3 space and half the bus
        return snap(rc.l / 2 + RES_HEAD + PAD_M3 / 2 + M3_SPACE + BUS_M3 / 2)

    @staticmethod
    def free_x(lo, hi, blocked, prefer, what):
        steps = int((hi - lo) / GRID)
        free = [snap(lo + k * GRID) for k in range(steps + 1)]
        free = [x for x in free if all(x <= a or x >= b for a, b in blocked)]
        if not free:
            raise LayoutError(f"no room for the {what}")
        return min(free, key=lambda x: (abs(x - prefer), x))

    # ----------------------------------------------------------------------
    # a21o frame
    # ----------------------------------------------------------------------

    def a21o(self, x, y):
        # clockwise turn: kit (x, y) lands at (ax + y, ay - x)
        return snap(self.ax + y), snap(self.ay - x)

    # ----------------------------------------------------------------------
    # drawing helpers
    # ----------------------------------------------------------------------

    def bar(self, device, parity, yc, reach=(None, None), height=BAR):
        stripes = device.stripes(parity)
        x0 = min(stripes) - 0.16
        x1 = max(stripes) + 0.16
        if reach[0] is not None:
            x0 = min(x0, reach[0])
        if reach[1] is not None:
            x1 = max(x1, reach[1])
        self.tcl.rect("m2", x0, yc - height / 2, x1, yc + height / 2)
        for x in stripes:
            self.tcl.via(1, x, yc, sy=height)
        return x0, x1

    def gate_bar(self, device, reach=(None, None)):
        x0, x1 = device.gate_span
        if reach[0] is not None:
            x0 = min(x0, reach[0])
        if reach[1] is not None:
            x1 = max(x1, reach[1])
        y = device.gate_y
        self.tcl.rect("m1", x0, y - 0.115, x1, y + 0.115)
        return y

    def tap(self, diff, contact, box):
        t = self.tcl
        x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
        t.rect(diff, x0, y0, x1, y1)
        t.rect("li", x0, y0, x1, y1)
        t.rect("m1", x0, y0, x1, y1)
        if x1 - x0 >= y1 - y0:
            cy = (y0 + y1) / 2
            t.rect(contact, x0 + 0.17, cy - CONTACT / 2, x1 - 0.17, cy + CONTACT / 2)
            t.rect("mcon", x0 + 0.17, cy - CONTACT / 2, x1 - 0.17, cy + CONTACT / 2)
        else:
            cx = (x0 + x1) / 2
            t.rect(contact, cx - CONTACT / 2, y0 + 0.17, cx + CONTACT / 2, y1 - 0.17)
            t.rect("mcon", cx - CONTACT / 2, y0 + 0.17, cx + CONTACT / 2, y1 - 0.17)

    def strap(self, device, parity, under):
        # met1 to met4 along each stripe, for the VOFF path; a stripe that
        # the other net's bar crosses keeps only the part above the bar
        bar_x0, bar_x1, bar_top = under
        for x in device.stripes(parity):
            y0 = bar_top + 0.4 if bar_x0 < x < bar_x1 else device.y + 0.35
            y1 = device.top - 0.35
            for level in (1, 2, 3):
                self.tcl.via(level, x, (y0 + y1) / 2, sy=y1 - y0)

    def link_m3(self, x, y0, y1):
        t = self.tcl
        t.via(2, x, y0)
        t.via(2, x, y1)
        t.rect("m3", x - PAD_M3 / 2, min(y0, y1) - PAD_M3 / 2, x + PAD_M3 / 2, max(y0, y1) + PAD_M3 / 2)

    @staticmethod
    def spread(lo, hi, count):
        return [snap(lo + (hi - lo) * (i + 0.5) / count) for i in range(count)]

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------

    def draw(self):
        t = self.tcl
        t.add(PROLOGUE.format(top=TOP))
        self.draw_devices()
        self.draw_wells()
        self.draw_ring()
        self.draw_lower_row()
        self.draw_upper_row()
        self.draw_ccomp()
        self.draw_logic()
        self.draw_buses()
        self.draw_anode()
        self.draw_passives()
        t.add(EPILOGUE.format(gds="$gds_path"))
        return t.text()

    def draw_devices(self):
        t = self.tcl
        t.comment("devices from the kit generators")
        for device in self.dev.values():
            for line in device.gencell():
                t.add(line)
        t.comment("resistor and MIM capacitors of the CL node")
        for device in self.pas.values():
            for line in device.gencell():
                t.add(line)
        t.comment(f"logic cell {self.logic} from PDK_ROOT, turned clockwise")
        t.add(f"place {self.logic} U1 90 {um(self.ax)} {um(self.ay)}")

    def draw_wells(self):
        t = self.tcl
        t.comment("n-well of t1 t2 t3 on VDDA, with its taps")
        for box in self.well_vdda:
            t.rect("nwell", box.x0, box.y0, box.x1, box.y1)
        for box in (self.tap_left, self.tap_lower, self.tap_upper):
            if box is not None:
                self.tap("mvnsd", "mvnsc", box)

        t.comment("n-well of Ccomp on node B, with its tap")
        b = self.well_b
        t.rect("nwell", b.x0, b.y0, b.x1, b.y1)
        self.tap("mvnsd", "mvnsc", self.tap_b)

        t.comment("n-well of t5 joined to the a21o n-well, tap on VCORE")
        lv = self.well_lv
        t.rect("nwell", lv.x0, lv.y0, lv.x1, lv.y1)
        self.tap("nsd", "nsc", self.tap_core)

    def ring_sides(self):
        x0, y0 = RING_INSET, RING_BOTTOM_INSET
        x1, y1 = self.width - RING_INSET, self.ring_top
        return {
            "bottom": Box(x0, y0, x1, y0 + RING_WIDTH),
            "top":    Box(x0, y1 - RING_WIDTH, x1, y1),
            "left":   Box(x0, y0, x0 + RING_WIDTH, y1),
            "right":  Box(x1 - RING_WIDTH, y0, x1, y1),
        }

    def draw_ring(self):
        self.tcl.comment("guard ring, p-tap on VSS")
        for side in self.ring_sides().values():
            self.tap(RING_TAP, RING_CONTACT, side)

    def draw_lower_row(self):
        t = self.tcl
        t2, t3, t7 = self.dev["t2"], self.dev["t3"], self.dev["t7"]
        low, w = t2.y, max(t2.w, t3.w)

        # t2: even stripes D, odd stripes A; t3: even stripes D, odd ANODE
        t.comment("lower row bars: D, VDDA, then A and ANODE")
        self.d_y = snap(low + 0.3 * w)
        self.vdda_low_y = snap(low + 0.5 * w)
        self.a_low_y = snap(low + 0.7 * w)
        d_stripes = t2.stripes(0) + t3.stripes(0)
        self.d_link_x = t7.stripes(1)[0]
        t.rect("m2", min(d_stripes) - 0.16, self.d_y - BAR / 2,
               max(max(d_stripes) + 0.16, self.d_link_x + 0.25), self.d_y + BAR / 2)
        for x in d_stripes:
            t.via(1, x, self.d_y, sy=BAR)
        if self.tap_lower is not None:
            left = (self.tap_left.x0 + self.tap_left.x1) / 2
            right = (self.tap_lower.x0 + self.tap_lower.x1) / 2
            t.rect("m2", left - 0.16, self.vdda_low_y - BAR / 2, right + 0.16,
                   self.vdda_low_y + BAR / 2)
            t.via(1, left, self.vdda_low_y, sy=BAR)
            t.via(1, right, self.vdda_low_y, sy=BAR)
        self.bar(t2, 1, self.a_low_y)
        self.bar(t3, 1, self.a_low_y, reach=(None, self.dev["t4"].stripes(1)[0] + 0.25))

        t.comment("t2 gate on CL, t3 gate on the ring")
        self.cl_gate_y = self.gate_bar(t2)
        self.gate_bar(t3)
        g0, g1 = t3.gate_span
        t.rect("m1", g0, RING_BOTTOM_INSET + RING_WIDTH - 0.01, g1, t3.gate_y)

    def draw_upper_row(self):
        t = self.tcl
        t1, t2, t3, t4, t7 = (self.dev[n] for n in ("t1", "t2", "t3", "t4", "t7"))

        # t1: even stripes VDDA, odd stripes A
        t.comment("t1 bars: VDDA low, A high")
        self.vdda_up_y = snap(t1.y + 0.3 * t1.w)
        self.a_up_y = snap(t1.y + 0.7 * t1.w)
        left = (self.tap_left.x0 + self.tap_left.x1) / 2
        right = (self.tap_upper.x0 + self.tap_upper.x1) / 2
        self.bar(t1, 0, self.vdda_up_y, reach=(left - 0.16, right + 0.16), height=VDDA_BAR)
        t.via(1, left, self.vdda_up_y, sy=VDDA_BAR)
        t.via(1, right, self.vdda_up_y, sy=VDDA_BAR)
        self.bar(t1, 1, self.a_up_y)
        self.vsource_y = self.gate_bar(t1)

        t.comment("node A from t2 to t1")
        lo = max(t1.x, t2.x) + 1.0
        hi = min(t1.right, t2.right) - 1.0
        self.a_links = self.spread(lo, hi, 3)
        for x in self.a_links:
            self.link_m3(x, self.a_low_y, self.a_up_y)

        # t4: even stripes VOFF, odd ANODE; t7: even stripes VSS, odd D
        t.comment("t4 and t7 bars")
        self.t4_anode_y = snap(t4.y + 0.2 * t4.w)
        self.t7_d_y = snap(t7.y + 0.3 * t7.w)
        self.t7_vss_y = snap(t7.y + 0.75 * t7.w)
        x0, x1 = self.bar(t4, 1, self.t4_anode_y)
        self.strap(t4, 0, (x0, x1, self.t4_anode_y + BAR / 2))
        self.bar(t7, 1, self.t7_d_y)
        ring_x = self.width - RING_INSET - RING_WIDTH / 2
        self.bar(t7, 0, self.t7_vss_y, reach=(None, ring_x + 0.16))
        t.via(1, ring_x, self.t7_vss_y, sy=BAR)

        t.comment("D to t7 and ANODE to t4 on met3")
        self.anode_link_x = t4.stripes(1)[0]
        self.link_m3(self.d_link_x, self.d_y, self.t7_d_y)
        self.link_m3(self.anode_link_x, self.a_low_y, self.t4_anode_y)

        t.comment("CTRL gate bar of t4 and t7")
        self.t47_gate_y = self.gate_bar(t4, reach=(None, t7.gate_span[1]))
        self.gate_bar(t7)

    def draw_ccomp(self):
        t = self.tcl
        t1, cc = self.dev["t1"], self.dev["ccomp"]

        t.comment("node A from t1 up to the Ccomp gate")
        self.cc_gate_y = self.gate_bar(cc)
        t.rect("m2", self.a_rise_x - 0.15, self.a_up_y, self.a_rise_x + 0.15, self.cc_gate_y + 0.13)
        t.via(1, self.a_rise_x, self.cc_gate_y)

        t.comment("node B: Ccomp stripes to their tap")
        for x in cc.stripes(0) + cc.stripes(1):
            t.rect("m1", x - 0.115, cc.top - 0.05, x + 0.115, self.tap_b.y0 + 0.05)

    def draw_logic(self):
        t = self.tcl
        cc, t5, t6 = self.dev["ccomp"], self.dev["t5"], self.dev["t6"]

        t.comment("node B bar: Ccomp, t6 and t5")
        self.b_y = snap(t6.y + 0.65 * t6.w)
        if not (cc.y + 0.3 < self.b_y < cc.top - 0.3 and t5.y + 0.3 < self.b_y < t5.top - 0.3):
            raise LayoutError("node B bar falls outside Ccomp or t5")
        b_stripes = cc.stripes(0) + cc.stripes(1) + t6.stripes(1) + t5.stripes(0)
        t.rect("m2", min(b_stripes) - 0.16, self.b_y - BAR / 2, max(b_stripes) + 0.16,
               self.b_y + BAR / 2)
        for x in b_stripes:
            t.via(1, x, self.b_y, sy=BAR)

        t.comment("VCORE: t5 sources to the n-tap")
        for x in t5.stripes(1):
            t.rect("m1", x - 0.115, t5.top - 0.05, x + 0.115, self.tap_core.y0 + 0.05)

        t.comment("VSS: a21o VGND down to the ring, up to t6")
        rail0, rail1 = self.ax - A21O_RAIL, self.ax + A21O_RAIL
        bottom = self.ay - A21O_WIDTH
        t.rect("m1", rail0, self.ring_top - 0.1, rail1, bottom + 0.05)
        x = t6.stripes(0)[0]
        t.rect("m1", x - 0.115, self.ay - 0.05, x + 0.115, t6.y + 0.05)
        t.rect("m1", min(rail0, x - 0.115), self.ay - 0.3, max(rail1, x + 0.115), self.ay)

        t.comment("CTRL: a21o X to t5, t6, t4 and t7")
        cx, cy = self.a21o(*PIN_X)
        self.ctrl_x = cx
        t.via(0, cx, cy)
        gate5 = self.gate_bar(t5)
        riser = snap(t6.right + 0.42)
        t.rect("m1", riser - 0.115, gate5 - 0.115, t5.gate_span[0], gate5 + 0.115)
        t.rect("m1", cx - 0.115, cy, cx + 0.115, gate5)
        gate6 = self.gate_bar(t6, reach=(None, riser + 0.115))
        t.rect("m1", riser - 0.115, gate5 - 0.115, riser + 0.115, gate6 + 0.115)
        t.via(1, cx, cy)
        jog = snap(self.ring_top + 0.35)
        drop = self.dev["t7"].fingers_x()[-1]
        t.rect("m2", cx - 0.15, jog - 0.15, cx + 0.15, cy + 0.13)
        t.rect("m2", drop - 0.15, jog - 0.15, cx + 0.15, jog + 0.15)
        t.rect("m2", drop - 0.15, self.t47_gate_y - 0.13, drop + 0.15, jog + 0.15)
        t.via(1, drop, self.t47_gate_y)
        t.label("CTRL", "m2", drop - 0.15, jog - 0.15, cx + 0.15, jog + 0.15)

        t.comment("ROW, ROW_PREV and COL pins")
        self.row_y = self.a21o(*PIN_B1)[1]
        self.row_prev_y = self.a21o(*PIN_A1)[1]
        for pin in (PIN_B1, PIN_A1):
            x, y = self.a21o(*pin)
            t.via(0, x, y)
            t.via(1, x, y)
            t.via(2, x, y)
        x, y = self.a21o(*PIN_A2)
        t.via(0, x, y)
        t.via(1, x, y)
        t.rect("m2", x - 0.16, self.col_y - 0.16, x + 0.16, y)
        t.rect("m2", min(x, self.col_cx) - 0.16, self.col_y - 0.16, max(x, self.col_cx) + 0.16,
               self.col_y + 0.16)
        t.stack(self.col_cx, self.col_y, 2, 4)

    def draw_buses(self):
        t = self.tcl
        t1, t2, t4 = self.dev["t1"], self.dev["t2"], self.dev["t4"]
        w, h = self.width, self.height

        t.comment("horizontal buses on met3")
        for name, y in (("VSOURCE", self.vsource_y), ("VCASC", self.vcasc_y),
                        ("ROW", self.row_y), ("ROW_PREV", self.row_prev_y)):
            t.rect("m3", 0, y - BUS_M3 / 2, w, y + BUS_M3 / 2)
            t.label(name, "m3", 0, y - BUS_M3 / 2, 0.4, y + BUS_M3 / 2, PORTS.index(name) + 1)
        lo, hi = t1.x + 0.6, min(self.vdda_x[1], t1.right) - 0.6
        vdda = self.spread(lo, hi, max(1, int((hi - lo) / VDDA_PITCH)))
        busy = self.a_links + [self.a_rise_x]
        gates = [x for x in self.spread(t1.x + 0.5, t1.right - 0.5, 6)
                 if all(abs(x - b) > 0.8 for b in busy)]
        for x in gates:
            t.via(1, x, self.vsource_y)
            t.via(2, x, self.vsource_y)

        t.comment("vertical buses on met4; VDDA narrows beside ccl")
        t.rect("m4", self.neck_x[0], 0, self.neck_x[1], h)
        t.rect("m4", self.vdda_x[0], 0.5, self.vdda_x[1], self.neck_y)
        t.label("VDDA", "m4", self.neck_x[0], h - 0.5, self.neck_x[1], h, PORTS.index("VDDA") + 1)
        clear = VDDA_STACK[0] / 2 + PAD_M3 / 2 + 0.35
        for x in vdda:
            if all(abs(x - b) > clear for b in self.a_links):
                t.stack(x, self.vdda_up_y, 2, 4, VDDA_STACK)
            if self.tap_lower is not None:
                t.stack(x, self.vdda_low_y, 2, 4, VDDA_STACK)
        t.rect("m4", self.voff_x[0], 0, self.voff_x[1], h)
        t.label("VOFF", "m4", self.voff_x[0], h - 0.5, self.voff_x[1], h, PORTS.index("VOFF") + 1)
        t4 = self.dev["t4"]
        t.rect("m4", min(t4.stripes(0)) - 0.2, t4.y + 0.35, self.voff_x[1], t4.top - 0.35)
        for name, cx, width in (("COL", self.col_cx, COL_WIDTH), ("VCORE", self.vcore_cx, VCORE_WIDTH)):
            t.rect("m4", cx - width / 2, 0, cx + width / 2, h)
            t.label(name, "m4", cx - width / 2, h - 0.5, cx + width / 2, h, PORTS.index(name) + 1)
        t.rect("m4", self.vss_x[0], 0, self.vss_x[1], h)
        t.label("VSS", "m4", self.vss_x[0], h - 0.5, self.vss_x[1], h, PORTS.index("VSS") + 1)

        t.comment("VCORE and VSS stacks")
        t.stack(self.vcore_cx, (self.tap_core.y0 + self.tap_core.y1) / 2, 1, 4)
        t.stack(self.vcore_cx, snap(self.row_y + 1.0), 1, 4)
        ring_x = self.width - RING_INSET - RING_WIDTH / 2
        for y in (RING_BOTTOM_INSET + RING_WIDTH / 2, self.vdda_low_y, self.vdda_up_y):
            t.stack(ring_x, y, 1, 4)

    def draw_anode(self):
        t = self.tcl
        t.comment("ANODE landing on met5")
        x = self.anode_x
        y = self.a_low_y
        t.stack(x, y, 2, 4)
        t.rect("m4", x - ANODE_M4 / 2, y - ANODE_M4 / 2, x + ANODE_M4 / 2, y + ANODE_M4 / 2)
        t.via(4, x, y)
        half = ANODE_PAD / 2
        cx = min(max(x, half + 0.8), self.width - half - 0.8)
        cy = min(max(y, half + 0.8), self.height - half - 0.8)
        t.rect("m5", cx - half, cy - half, cx + half, cy + half)
        t.label("ANODE", "m5", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5, PORTS.index("ANODE") + 1)


    def draw_passives(self):
        t = self.tcl
        ccl, cn, rc = self.pas["ccl"], self.pas["cn"], self.pas["rc"]
        low, high = rc.heads

        t.comment("CL: t2 gate bar up a met4 riser to the top plates")
        x0, x1 = self.cl_x
        cx = snap((x0 + x1) / 2)
        t.stack(cx, self.cl_gate_y, 1, 4)
        top = ccl.top_plate
        t.rect("m4", x0, self.cl_gate_y - 0.2, x1, top.y0 + 0.5)
        a, b = ccl.top_plate, cn.top_plate
        t.rect("m4", a.x1 - 0.5, b.y0, b.x0 + 0.5, b.y1)

        t.comment("CL: upper head of rc to the riser")
        t.stack(rc.x, high, 1, 4)
        t.rect("m4", x0, high - 0.3, rc.x + 0.2, high + 0.3)

        t.comment("VCASC: lower head of rc down to its bus")
        t.via(1, rc.x, low)
        t.via(2, rc.x, low)
        t.rect("m3", rc.x - PAD_M3 / 2, self.vcasc_y, rc.x + PAD_M3 / 2, low)

        t.comment("VSS: bottom plate of ccl down to the ring")
        x = snap(ccl.contact_side)
        y = snap(self.cap_y0 + 0.5)
        ring = snap(self.ring_top - RING_WIDTH / 2)
        t.via(2, x, y)
        t.rect("m2", x - 0.15, ring, x + 0.15, y)
        t.via(1, x, ring)

        t.comment("CTRL: bottom plate of cn down to the CTRL jog")
        x = snap(cn.contact_side)
        jog = snap(self.ring_top + 0.35)
        t.via(2, x, y)
        t.rect("m2", x - 0.15, jog, x + 0.15, y)


# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def write_tcl(point, path=TCL, gds=GDS, cell=Pixel):
    drawing = cell(point)
    text = drawing.draw().replace("$gds_path", str(Path(gds).resolve()))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return drawing


def magic(tcl):
    """Runs Magic on a script in the script's folder, its log beside it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    rc = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"no Magic startup file at {rc}")
    tcl = Path(tcl).resolve()
    log = tcl.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                              cwd=tcl.parent, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, timeout=600)
    if done.returncode != 0:
        raise LayoutError(f"magic exited with {done.returncode}, see {log}")
    text = log.read_text()
    for marker in ("Error", "error while", "invalid command"):
        if marker in text:
            raise LayoutError(f"magic reported '{marker}', see {log}")
    return log


def run_magic(tcl=TCL, gds=GDS):
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    magic(tcl)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {gds}, see {log}")
    return gds


def main(design_path=design.DESIGN):
    point = design.load(design_path)
    pixel = write_tcl(point)
    print(f"wrote {TCL}")
    run_magic()
    print(f"wrote {GDS} ({pixel.width:.2f} x {pixel.height:.2f} um)")
