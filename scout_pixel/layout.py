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

RING_WIDTH       = 0.50   # p-tap ring, also its li and met1
TAP_WIDTH        = 0.50   # well tap strips
CONTACT          = 0.17
NWELL_MV_ENCLOSE = 0.33   # MV p-diffusion and MV n-tap inside n-well
NWELL_LV_ENCLOSE = 0.18
PTAP_TO_MVPDIFF  = 0.76
PTAP_TO_NWELL    = 0.13
NDIFF_TO_NWELL   = 0.34
MV_WELL_SPACE    = 2.00   # MV n-well to any other n-well
TAP_TO_DIFF      = 0.30
BAR              = 0.40   # met2 source and drain bars
LINE_M3          = 0.40   # horizontal buses
LINE_M4          = 0.40   # vertical buses
VDDA_WIDTH       = 4.00
PAD_M3           = 0.50
ANODE_PAD        = 6.00
EDGE_MV          = 1.10   # MV n-well to cell edge, half of the well space plus
EDGE_LV          = 0.65

# a21o pins, relative to the cell origin (li shapes of the kit layout)
A21O_WIDTH  = 3.22
A21O_HEIGHT = 2.72
A21O_NWELL  = (-0.19, 1.305, 3.41, 2.91)
PIN_X       = (0.67, 1.90)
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

    # one instance per finger for thin devices, whose generator staggers
    # the gate contacts of short fingers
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
        # Stripe 0 of each instance is the generator's drain side.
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

    def stack(self, x, y, low, high, pad=True):
        for level in range(low, high):
            self.via(level, x, y)
            if pad and level + 1 == 3 and high > 3:
                self.rect("m3", x - PAD_M3 / 2, y - PAD_M3 / 2, x + PAD_M3 / 2, y + PAD_M3 / 2)

    def label(self, name, layer, x0, y0, x1, y1, port=None):
        self.add(f"pin {name} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)} "
                 f"{'' if port is None else port}".rstrip())

    def text(self):
        return "\n".join(self.lines) + "\n"


PROLOGUE = """\
# ==========================================================================
# led_pixel.tcl : Magic build of led_pixel, written by scout_pixel layout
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

proc place {{cell name x y}} {{
    box ${{x}}um ${{y}}um ${{x}}um ${{y}}um
    getcell $cell child 0 0 parent ${{x}}um ${{y}}um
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

def devices(point):
    pixel = point["pixel"]
    found = {}
    for name, gate in (("t1", "top"), ("t2", "bottom"), ("t3", "bottom"),
                       ("t4", "top"), ("t7", "top"), ("t5", "bottom"),
                       ("t6", "bottom"), ("ccomp", "bottom")):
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


class Pixel:
    def __init__(self, point):
        self.point = point
        self.logic = point["pixel"]["logic"]["cell"]
        self.dev = devices(point)
        self.tcl = Tcl()
        self.plan()

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------

    def plan(self):
        t1, t2, t3 = self.dev["t1"], self.dev["t2"], self.dev["t3"]
        t4, t7 = self.dev["t4"], self.dev["t7"]
        t5, t6, cc = self.dev["t5"], self.dev["t6"], self.dev["ccomp"]

        # rows inside the ring
        self.nwell_x0 = RING_WIDTH + PTAP_TO_NWELL
        self.vdda_tap_x0 = self.nwell_x0 + NWELL_MV_ENCLOSE
        x0 = self.vdda_tap_x0 + TAP_WIDTH + TAP_TO_DIFF
        low = RING_WIDTH + PTAP_TO_MVPDIFF
        t2.x, t2.y = x0, low
        t3.x, t3.y = snap(t2.right + 1.0), low
        self.row_c_top = max(t2.top, t3.top)
        nfet_w = max(t4.w, t7.w)
        t1.x = x0
        t1.y = snap(max(self.row_c_top + 0.6,
                        self.row_c_top + NWELL_MV_ENCLOSE + NDIFF_TO_NWELL + nfet_w - t1.w))
        self.ring_top = snap(t1.top + PTAP_TO_MVPDIFF)
        self.alink_x = snap(t1.right + 0.45)

        # band above the ring
        self.vdda_well_top = max(t1.top, t3.top) + NWELL_MV_ENCLOSE
        self.cc_well_y0 = snap(max(self.vdda_well_top + MV_WELL_SPACE,
                                   self.ring_top + RING_WIDTH + PTAP_TO_NWELL))
        self.cc_well_x0 = EDGE_MV
        cc.x = self.cc_well_x0 + NWELL_MV_ENCLOSE
        cc.y = self.cc_well_y0 + NWELL_MV_ENCLOSE
        self.cc_tap_x0 = snap(cc.right + TAP_TO_DIFF)
        self.cc_well_x1 = self.cc_tap_x0 + TAP_WIDTH + NWELL_MV_ENCLOSE
        self.cc_well_y1 = cc.top + NWELL_MV_ENCLOSE

        # logic column; VOFF runs in the well gap beside it
        ax = snap(self.cc_well_x1 + MV_WELL_SPACE - A21O_NWELL[0])
        t4.x = snap(max(t1.right + NWELL_MV_ENCLOSE + NDIFF_TO_NWELL,
                        self.alink_x + 0.15 + 0.14 + 0.02))
        voff = snap(t4.x + CONTACT_EDGE + t4.pitch * (1 if t4.nf > 1 else 0))
        if voff > ax - 0.8:
            ax = snap(voff + 0.8)
        self.ax = ax
        self.ay = snap(self.ring_top + RING_WIDTH + 0.06)
        self.voff_x = voff
        t4.y = snap(t1.top - t4.w)
        t7.x = snap(t4.right + 0.45)
        t7.y = snap(t1.top - t7.w)

        # thin devices above the a21o, sharing its n-well
        t5.x = ax
        t5.y = snap(self.ay + A21O_HEIGHT + 0.24 + 0.14 + t5.contact_reach + 0.02)
        self.lv_well_x1 = snap(t5.right + NWELL_LV_ENCLOSE)
        t6.x = snap(max(self.lv_well_x1 + NDIFF_TO_NWELL, ax + 0.0))
        t6.y = t5.y
        if t6.y < self.ay + A21O_NWELL[3] + NDIFF_TO_NWELL:
            raise LayoutError("t6 overlaps the a21o n-well")
        self.lv_tap_y0 = snap(t5.top + TAP_TO_DIFF)
        self.lv_well_y1 = self.lv_tap_y0 + TAP_WIDTH + NWELL_LV_ENCLOSE

        # vertical buses
        self.vcore_x = snap(ax + 1.0)
        self.col_x = snap(ax + 2.16)
        stripe = t6.stripes(1)[-1]
        self.vss_x = stripe
        if self.vss_x - self.col_x < LINE_M4 + 0.3:
            self.col_x = snap(self.vss_x - LINE_M4 - 0.32)
        self.vdda_x0 = snap(t1.x + 0.2)
        self.vdda_x1 = snap(self.vdda_x0 + VDDA_WIDTH)

        # cell outline
        inner_right = max(t3.right + PTAP_TO_MVPDIFF, t7.right + 0.45,
                          t1.right + NWELL_MV_ENCLOSE + PTAP_TO_NWELL)
        self.ring_right = snap(inner_right + RING_WIDTH)
        band_right = max(ax + A21O_NWELL[2] + EDGE_LV, t6.right + 0.5, self.vss_x + 0.6)
        self.width = snap(max(self.ring_right, band_right))
        top = max(self.cc_well_y1 + EDGE_MV, self.lv_well_y1 + EDGE_LV)
        self.height = snap(top)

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

    def tap(self, diff, contact, x0, y0, x1, y1, nwell=None):
        t = self.tcl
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

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------

    def draw(self):
        t = self.tcl
        t.add(PROLOGUE.format(top=TOP))
        self.draw_devices()
        self.draw_wells()
        self.draw_ring()
        self.draw_anode_devices()
        self.draw_band()
        self.draw_buses()
        t.add(EPILOGUE.format(gds="$gds_path"))
        return t.text()

    def draw_devices(self):
        t = self.tcl
        t.comment("devices from the kit generators")
        for device in self.dev.values():
            for line in device.gencell():
                t.add(line)
        t.comment(f"logic cell {self.logic} from PDK_ROOT")
        t.add(f"place {self.logic} U1 {um(self.ax)} {um(self.ay)}")

    def draw_wells(self):
        t = self.tcl
        t1, t2, t3, cc, t5 = (self.dev[n] for n in ("t1", "t2", "t3", "ccomp", "t5"))
        t.comment("n-well of t1 t2 t3 on VDDA, with its tap")
        bottom = min(t2.y, t3.y) - NWELL_MV_ENCLOSE
        t.rect("nwell", self.nwell_x0, bottom, t3.right + NWELL_MV_ENCLOSE,
               self.row_c_top + NWELL_MV_ENCLOSE)
        t.rect("nwell", self.nwell_x0, bottom, t1.right + NWELL_MV_ENCLOSE,
               t1.top + NWELL_MV_ENCLOSE)
        self.tap("mvnsd", "mvnsc", self.vdda_tap_x0, t2.y,
                 self.vdda_tap_x0 + TAP_WIDTH, t1.top)

        t.comment("n-well of Ccomp on node B, with its tap")
        t.rect("nwell", self.cc_well_x0, self.cc_well_y0, self.cc_well_x1, self.cc_well_y1)
        self.tap("mvnsd", "mvnsc", self.cc_tap_x0, cc.y, self.cc_tap_x0 + TAP_WIDTH, cc.top)

        t.comment("n-well of t5 joined to the a21o n-well, tap on VCORE")
        t.rect("nwell", self.ax + A21O_NWELL[0], self.ay + A21O_NWELL[1],
               self.lv_well_x1, self.lv_well_y1)
        self.tap("nsd", "nsc", self.ax - 0.45, self.lv_tap_y0, t5.right,
                 self.lv_tap_y0 + TAP_WIDTH)

    def draw_ring(self):
        t = self.tcl
        t.comment("guard ring, p-tap on VSS")
        x0, y0, x1, y1 = 0.0, 0.0, self.ring_right, self.ring_top + RING_WIDTH
        for side in ((x0, y0, x1, y0 + RING_WIDTH), (x0, y1 - RING_WIDTH, x1, y1),
                     (x0, y0, x0 + RING_WIDTH, y1), (x1 - RING_WIDTH, y0, x1, y1)):
            self.tap("psd", "psc", *side)

    def draw_anode_devices(self):
        t = self.tcl
        t1, t2, t3, t4, t7 = (self.dev[n] for n in ("t1", "t2", "t3", "t4", "t7"))

        # t1: even stripes A, odd stripes VDDA
        t.comment("t1 bars: A low, VDDA high")
        self.t1_a = snap(t1.y + 0.3 * t1.w)
        self.t1_vdda = snap(t1.y + 0.7 * t1.w)
        self.bar(t1, 0, self.t1_a, reach=(None, self.alink_x + 0.15))
        self.bar(t1, 1, self.t1_vdda, reach=(self.vdda_tap_x0, None))
        t.via(1, self.vdda_tap_x0 + TAP_WIDTH / 2, self.t1_vdda, sy=BAR)
        self.t1_gate = self.gate_bar(t1)

        # t2: odd stripes A, even stripes D; t3: even stripes D, odd ANODE
        t.comment("t2 and t3 bars: D shared low, A and ANODE high")
        self.row_c_d = snap(min(t2.y, t3.y) + 0.3 * min(t2.w, t3.w))
        self.t2_a = snap(t2.y + 0.7 * t2.w)
        self.t3_anode = snap(t3.y + 0.7 * t3.w)
        d_stripes = t2.stripes(0) + t3.stripes(0)
        t7_link = t7.stripes(0)[0]
        t4_link = t4.stripes(0)[0]
        t.rect("m2", min(d_stripes) - 0.16, self.row_c_d - BAR / 2,
               max(max(d_stripes) + 0.16, t7_link + 0.25), self.row_c_d + BAR / 2)
        for x in d_stripes:
            t.via(1, x, self.row_c_d, sy=BAR)
        self.bar(t2, 1, self.t2_a)
        self.bar(t3, 1, self.t3_anode, reach=(None, t4_link + 0.25))
        self.t2_gate = self.gate_bar(t2)
        self.t3_gate = self.gate_bar(t3)

        t.comment("node A from t1 to t2")
        lo = max(t1.x, t2.x) + 1.0
        hi = min(t1.right, t2.right) - 1.0
        count = 3 if hi - lo > 3 else 1
        for i in range(count):
            x = snap(lo + (hi - lo) * (i + 0.5) / count)
            t.via(2, x, self.t1_a)
            t.via(2, x, self.t2_a)
            t.rect("m3", x - PAD_M3 / 2, self.t2_a - PAD_M3 / 2, x + PAD_M3 / 2, self.t1_a + PAD_M3 / 2)

        t.comment("t3 gate to the ring")
        g0, g1 = t3.gate_span
        t.rect("m1", g0, RING_WIDTH - 0.01, g1, self.t3_gate)

        # t4: even ANODE, odd VOFF; t7: even D, odd VSS
        t.comment("t4 and t7 bars")
        self.t4_anode = snap(t4.y + 0.3 * t4.w)
        self.t4_voff = snap(t4.y + 0.75 * t4.w)
        self.t7_d = snap(t7.y + 0.3 * t7.w)
        self.t7_vss = snap(t7.y + 0.75 * t7.w)
        self.bar(t4, 0, self.t4_anode)
        self.bar(t4, 1, self.t4_voff)
        self.bar(t7, 0, self.t7_d)
        self.bar(t7, 1, self.t7_vss, reach=(None, self.ring_right - RING_WIDTH / 2 + 0.15))
        t.via(1, self.ring_right - RING_WIDTH / 2, self.t7_vss, sy=BAR)
        for x, y_top, y_bottom in ((t4_link, self.t4_anode, self.t3_anode),
                                   (t7_link, self.t7_d, self.row_c_d)):
            t.via(2, x, y_top)
            t.via(2, x, y_bottom)
            t.rect("m3", x - PAD_M3 / 2, y_bottom - PAD_M3 / 2, x + PAD_M3 / 2, y_top + PAD_M3 / 2)

        t.comment("CTRL gate bar of t4 and t7")
        ctrl = self.ax + PIN_X[0]
        self.t47_gate = self.gate_bar(t4, reach=(None, max(t7.gate_span[1], ctrl + 0.2)))
        self.gate_bar(t7)

    def draw_band(self):
        t = self.tcl
        cc, t5, t6 = self.dev["ccomp"], self.dev["t5"], self.dev["t6"]
        ax, ay = self.ax, self.ay

        t.comment("node A up to the Ccomp gate")
        self.cc_gate = self.gate_bar(cc, reach=(None, self.alink_x + 0.2))
        t.rect("m2", self.alink_x - 0.15, self.t1_a - BAR / 2, self.alink_x + 0.15, self.cc_gate + 0.13)
        t.via(1, self.alink_x, self.cc_gate)

        t.comment("node B: Ccomp, its tap, t5 and t6")
        self.b_y = snap(t6.y + 0.35 * t6.w)
        if not cc.y + 0.3 < self.b_y < cc.top - 0.3:
            raise LayoutError("node B bar falls outside Ccomp")
        b_stripes = cc.stripes(0) + cc.stripes(1) + t5.stripes(0) + t6.stripes(0)
        t.rect("m2", min(b_stripes) - 0.16, self.b_y - BAR / 2, max(b_stripes) + 0.16,
               self.b_y + BAR / 2)
        for x in b_stripes + [self.cc_tap_x0 + TAP_WIDTH / 2]:
            t.via(1, x, self.b_y, sy=BAR)

        t.comment("VCORE: t5 sources, n-tap and a21o VPWR")
        tap_y = self.lv_tap_y0 + TAP_WIDTH / 2
        for x in t5.stripes(1):
            t.rect("m1", x - 0.115, t5.top - 0.05, x + 0.115, self.lv_tap_y0 + 0.05)
        t.rect("m1", ax - 0.45, ay + A21O_HEIGHT - 0.24, ax + 0.05, ay + A21O_HEIGHT + 0.24)
        t.rect("m1", ax - 0.45, ay + A21O_HEIGHT - 0.24, ax - 0.15, self.lv_tap_y0 + TAP_WIDTH)
        t.stack(self.vcore_x, tap_y, 1, 4)

        t.comment("VSS: t6 source and a21o VGND")
        vss_y = snap(t6.y + 0.8 * t6.w)
        t.stack(self.vss_x, vss_y, 1, 4)
        t.rect("m1", ax, self.ring_top + RING_WIDTH - 0.05, ax + A21O_WIDTH, ay)

        t.comment("CTRL: a21o X to every gate")
        cx, cy = ax + PIN_X[0], ay + PIN_X[1]
        t.via(0, cx, cy)
        t.via(1, cx, cy)
        gate = self.gate_bar(t5, reach=(cx - 0.2, t6.gate_span[1]))
        self.gate_bar(t6)
        t.via(1, cx, gate)
        t.via(1, cx, self.t47_gate)
        t.rect("m2", cx - 0.15, self.t47_gate - 0.13, cx + 0.15, gate + 0.13)
        t.label("CTRL", "m2", cx - 0.15, self.ring_top - 0.3, cx + 0.15, self.ring_top)

        t.comment("ROW, ROW_PREV and COL pins")
        for pin in (PIN_B1, PIN_A1):
            x, y = ax + pin[0], ay + pin[1]
            t.via(0, x, y)
            t.stack(x, y, 1, 3)
        x, y = ax + PIN_A2[0], ay + PIN_A2[1]
        jog = ay + 2.0
        t.via(0, x, y)
        t.via(1, x, y)
        t.rect("m2", x - 0.15, y - 0.13, x + 0.15, jog + 0.15)
        t.rect("m2", self.col_x - 0.15, jog - 0.15, x + 0.15, jog + 0.15)
        t.stack(self.col_x, jog, 2, 4)
        self.row_y = ay + PIN_B1[1]
        self.row_prev_y = ay + PIN_A1[1]

    def draw_buses(self):
        t = self.tcl
        t1, t2, t3, t4 = (self.dev[n] for n in ("t1", "t2", "t3", "t4"))
        w, h = self.width, self.height

        t.comment("horizontal buses on met3")
        self.vsource_y = snap(t1.top + 0.2)
        for name, y in (("VSOURCE", self.vsource_y), ("VCASC", self.t2_gate),
                        ("ROW", self.row_y), ("ROW_PREV", self.row_prev_y)):
            t.rect("m3", 0, y - 0.165, w, y + 0.165)
            t.label(name, "m3", 0, y - 0.165, 0.4, y + 0.165, PORTS.index(name) + 1)
        for x in (t1.x + 0.5, t1.x + 2.0):
            t.via(1, x, self.t1_gate)
            t.rect("m2", x - 0.19, self.vsource_y - 0.19, x + 0.19, self.t1_gate + 0.13)
            t.via(2, x, self.vsource_y)
        for x in (t2.x + 0.5, t2.x + 2.0):
            t.via(1, x, self.t2_gate)
            t.via(2, x, self.t2_gate)

        t.comment("vertical buses on met4")
        t.rect("m4", self.vdda_x0, 0, self.vdda_x1, h)
        t.label("VDDA", "m4", self.vdda_x0, h - 0.5, self.vdda_x1, h, PORTS.index("VDDA") + 1)
        for i in range(3):
            x = snap(self.vdda_x0 + 0.5 + i * (VDDA_WIDTH - 1.0) / 2)
            t.stack(x, self.t1_vdda, 2, 4)
        for name, x in (("VCORE", self.vcore_x), ("VSS", self.vss_x),
                        ("VOFF", self.voff_x), ("COL", self.col_x)):
            t.rect("m4", x - LINE_M4 / 2, 0, x + LINE_M4 / 2, h)
            t.label(name, "m4", x - LINE_M4 / 2, h - 0.5, x + LINE_M4 / 2, h, PORTS.index(name) + 1)
        t.stack(self.vss_x, self.ring_top + RING_WIDTH / 2, 1, 4)
        t.stack(self.voff_x, self.t4_voff, 2, 4)

        t.comment("ANODE landing on met5")
        x = snap(t3.x + 1.5)
        y = self.t3_anode
        t.stack(x, y, 2, 4)
        t.rect("m4", x - 0.75, y - 0.75, x + 0.75, y + 0.75)
        t.via(4, x, y)
        half = ANODE_PAD / 2
        cx = min(max(x, half + 0.8), w - half - 0.8)
        cy = min(max(y, half + 0.8), h - half - 0.8)
        t.rect("m5", cx - half, cy - half, cx + half, cy + half)
        t.rect("m5", x - 0.71, y - 0.71, x + 0.71, y + 0.71)
        t.label("ANODE", "m5", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5, PORTS.index("ANODE") + 1)



# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def write_tcl(point, path=TCL, gds=GDS):
    pixel = Pixel(point)
    text = pixel.draw().replace("$gds_path", str(Path(gds).resolve()))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return pixel


def run_magic(tcl=TCL, gds=GDS):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise LayoutError("PDK_ROOT is not set")
    rc = Path(pdk) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rc.is_file():
        raise LayoutError(f"no Magic startup file at {rc}")
    gds = Path(gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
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
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"magic wrote no {gds}, see {log}")
    return gds


def main(design_path=design.DESIGN):
    point = design.load(design_path)
    pixel = write_tcl(point)
    print(f"wrote {TCL}")
    run_magic()
    print(f"wrote {GDS} ({pixel.width:.2f} x {pixel.height:.2f} um)")
