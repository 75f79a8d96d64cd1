# ==========================================================================
# cell.py : led_pixel assembly, Magic run and entry points
# ==========================================================================

import os
import subprocess
from pathlib import Path

from scout_pixel import design
from scout_pixel.layout.devices import (A21O_CELL, A21O_HEIGHT, A21O_NWELL, A21O_WIDTH, ANODE_M4,
                                        CL_STRAP, COL_WIDTH, EDGE_M3, M4_SPACE, MIM_CAPM_M3,
                                        MIM_M3, MIM_PLATE_SPACE, PAD_M3, PIN_A1, PIN_A2, PIN_B1,
                                        PIN_X, VCORE_WIDTH, VOFF_WIDTH, VSS_WIDTH, WELL_EDGE,
                                        LayoutError, devices, passives, snap)
from scout_pixel.layout.placement import Subpixel
from scout_pixel.layout.ring import Ring
from scout_pixel.layout.routing import VIA, Routing, Tcl

TOP   = "led_pixel"
TCL   = Path("build/magic/led_pixel.tcl")
GDS   = Path("build/gds/led_pixel.gds")
PORTS = ("VDDA", "VCORE", "VSS", "VOFF", "VSOURCE", "VCASC",
         "ROW", "ROW_PREV", "COL", "ANODE")

# --------------------------------------------------------------------------
# Magic script frame
# --------------------------------------------------------------------------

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
# led_pixel
# --------------------------------------------------------------------------

class Pixel(Subpixel, Ring, Routing):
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

    ports        = PORTS
    cell_nwell   = A21O_NWELL
    cell_width   = A21O_WIDTH
    pin_x        = PIN_X
    pin_row      = PIN_B1
    pin_row_prev = PIN_A1
    pin_col      = PIN_A2
    vss_edge     = 0.06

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

    def plan_outline(self):
        self.width = snap(max(self.well_lv.x1 + WELL_EDGE, self.ring_min_right,
                              self.ring_min_width))
        # the MIM plates sit above the ROW and ROW_PREV pin pads on met3
        pads = max(self.a21o(*self.pin_row)[1], self.a21o(*self.pin_row_prev)[1]) + VIA[2][1] / 2 + VIA[2][3][1]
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
        self.vss_x = (snap(w - VSS_WIDTH - 0.06), snap(w - self.vss_edge))
        m4 = M4_SPACE

        # COL at the a21o A2 pin, or the nearest free place left of the
        # CTRL riser and right of the node A riser
        pin, self.col_y = self.col_at()
        half = COL_WIDTH / 2 + m4
        blocked = [(self.vcore_cx - VCORE_WIDTH / 2 - half, w)]
        self.col_cx = self.free_x(self.a_rise_x + 0.6, self.a21o(*self.pin_x)[0] - 0.5,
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

    def col_at(self):
        # preferred x of the COL bus and the height of its stack
        return self.a21o(*self.pin_col)[0], snap(self.ring_top + 1.0)

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------

    def draw(self):
        t = self.tcl
        t.add(PROLOGUE.format(top=TOP))
        self.place(t)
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

    from scout_pixel.layout import rz
    rz.main()
