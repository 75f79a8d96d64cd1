# ==========================================================================
# devices.py : device geometry, rule values and placed outlines
# ==========================================================================

import math
from dataclasses import dataclass, field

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
A21O_TURNED   = "90"       # Magic orientation, clockwise
A21O_MIRRORED = "90h"      # the same, mirrored about a vertical line
PIN_X       = (0.67, 2.15)   # far end of the X spine, clear of the other pins
PIN_B1      = (1.63, 1.25)
PIN_A1      = (2.43, 0.55)
PIN_A2      = (2.97, 1.00)


# --------------------------------------------------------------------------
# Frame of a subpixel
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    x:      float = 0.0
    y:      float = 0.0
    mirror: bool  = False      # about the vertical line through the origin

    # Mirrored, the subpixel lies left of its origin, so the mirror of one at
    # (0, 0) about a centre line at x = c takes the origin (2c, 0).
    def map(self, x, y):
        return (self.x - x if self.mirror else self.x + x), self.y + y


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

    def gencell(self, frame=Frame()):
        lines = []
        topc, botc = (1, 0) if self.gate == "top" else (0, 1)
        for index in range(self.instances):
            name = f"{self.name}_{index}" if self.instances > 1 else self.name
            cx = self.instance_x(index) + self.instance_width / 2
            cy = self.y + self.w / 2 - self.centre_offset()
            cx, cy = frame.map(cx, cy)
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

    def gencell(self, frame=Frame()):
        flip = self.flip != frame.mirror
        place = f"mim {self.name} {MIM_MODEL} h" if flip else f"device {self.name} {MIM_MODEL}"
        x, y = frame.map(self.x, self.y)
        return [f"{place} {um(x)} {um(y)} w {self.w} l {self.l}"]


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

    def gencell(self, frame=Frame()):
        x, y = frame.map(self.x, self.y)
        return [f"device {self.name} {RES_MODEL} {um(x)} {um(y)} "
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
# Devices of the design point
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

