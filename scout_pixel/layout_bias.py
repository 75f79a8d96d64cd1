# ==========================================================================
# layout_bias.py : Magic Tcl writer and GDS build of the generators
# ==========================================================================

from pathlib import Path

from scout_pixel import design
from scout_pixel.layout import cell as cell_module
from scout_pixel.layout.cell import EPILOGUE, PROLOGUE, run_magic
from scout_pixel.layout.devices import (BAR, DEVICE_GAP, MV_TAP_DIFF, NDIFF_NWELL, TAP_WIDTH,
                                        WELL_MV, Device, LayoutError, snap)
from scout_pixel.layout.routing import Tcl

TOP   = "led_bias"
TCL   = Path("build/magic/led_bias.tcl")
GDS   = Path("build/gds/led_bias.gds")
PORTS = ("VDDA", "VCORE", "VSS", "EN", "IREF", "VSOURCE", "VCASC")

RZ_TOP   = "rz_bias"
RZ_TCL   = Path("build/magic/rz_bias.tcl")
RZ_GDS   = Path("build/gds/rz_bias.gds")
RZ_PORTS = PORTS + ("VBOOST",)

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------
# One row a gate net, bottom to top: the n-rows in the substrate, each on
# its own p-tap strip, then the p-rows in one n-well on VDDA with an n-tap
# strip under each row. Each part is (device, part, parts, even stripes, odd
# stripes); a device of the design point is drawn as parts of its copies
# times fingers.

N_ROWS = (
    ("IREF",    (("mn_ref", 0, 1, "VSS", "IREF"), ("mn_out", 0, 1, "VSS", "SINK"),
                 ("mn_casc", 0, 1, "VSS", "CSINK"))),
    ("EN_HV",   (("gate_source", 0, 1, "SINK", "VSOURCE"), ("gate_casc", 0, 1, "CSINK", "VCASC"))),
    ("IREF",    (("dec_iref", 0, 4, "VSS", "VSS"),)),
    ("IREF",    (("dec_iref", 1, 4, "VSS", "VSS"),)),
    ("IREF",    (("dec_iref", 2, 4, "VSS", "VSS"),)),
    ("IREF",    (("dec_iref", 3, 4, "VSS", "VSS"),)),
    ("EN",      (("shift_input", 0, 1, "SHIFT", "HOLD"),)),
    ("VCORE",   (("shift_core", 0, 1, "VSS", "SHIFT"),)),
    ("HOLD",    (("shift_inv_n", 0, 1, "VSS", "EN_HV"),)),
)
P_ROWS = (
    ("VSOURCE", (("rep1", 0, 2, "VDDA", "RA"),)),
    ("VSOURCE", (("rep1", 1, 2, "VDDA", "RA"),)),
    ("VCASC",   (("rep2", 0, 2, "RA", "VSOURCE"), ("mp_casc", 0, 1, "VDDA", "VCASC"))),
    ("VCASC",   (("rep2", 1, 2, "RA", "VSOURCE"),)),
    ("VSOURCE", (("dec_source", 0, 1, "VDDA", "VDDA"),)),
    ("VCASC",   (("dec_casc", 0, 1, "VDDA", "VDDA"),)),
    ("VSS",     (("shift_load", 0, 1, "VDDA", "HOLD"),)),
    ("HOLD",    (("shift_inv_p", 0, 1, "VDDA", "EN_HV"),)),
    ("EN_HV",   (("hold_source", 0, 1, "VDDA", "VSOURCE"), ("hold_casc", 0, 1, "VDDA", "VCASC"))),
)
TRUNKS = ("VSS", "IREF", "SINK", "CSINK", "VSOURCE", "VCASC", "RA", "VDDA",
          "EN_HV", "HOLD", "SHIFT", "EN", "VCORE")

# rz_bias: led_bias with the boost branch. The sink, its gate and its hold
# join the mirror row and the two EN_HV rows; the replica and its
# decoupling take one more p-row on their gate, VBOOST.
BOOST_N = {
    0: (("boost_sink", 0, 1, "VSS", "BSINK"),),
    1: (("boost_gate", 0, 1, "BSINK", "VBOOST"),),
}
BOOST_P = {
    8: (("boost_hold", 0, 1, "VDDA", "VBOOST"),),
}
BOOST_P_ROWS = (
    ("VBOOST",  (("boost_rep", 0, 1, "VDDA", "VBOOST"), ("boost_dec", 0, 1, "VDDA", "VDDA"))),
)
BOOST_TRUNKS = ("BSINK", "VBOOST")


def grown(rows, extra):
    return tuple((gate, parts + extra.get(index, ())) for index, (gate, parts) in enumerate(rows))


TRUNK_WIDTH = 0.80
TRUNK_PITCH = 1.40
CHANNEL     = 0.40   # cell edge to the first trunk
TAP_PTAP    = 0.40   # p-tap strip to MV n-diffusion
PAD_TO_TAP  = 0.30   # gate contact row to the next tap strip
WELL_MARGIN = 0.60   # n-well beyond the p-diffusion and the tap strips
EDGE        = 0.40


class Bias:
    top    = TOP
    ports  = PORTS
    n_rows = N_ROWS
    p_rows = P_ROWS
    trunks = TRUNKS

    def __init__(self, point):
        self.point = point
        self.rows = []
        self.tcl = Tcl()
        self.plan()

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------

    def parts(self, row):
        bias = self.point["bias"]
        found = []
        for name, part, parts, even, odd in row:
            entry = bias[name]
            total = int(entry["copies"]) * int(entry["nf"])
            share = [total // parts + (1 if k < total % parts else 0) for k in range(parts)]
            device = Device(f"{name}_{part}", entry["model"], float(entry["w"]),
                            float(entry["l"]), share[part], "top")
            found.append((device, even, odd))
        return found

    def plan(self):
        self.trunk_x = {net: snap(CHANNEL + TRUNK_WIDTH / 2 + k * TRUNK_PITCH)
                        for k, net in enumerate(self.trunks)}
        x0 = snap(CHANNEL + len(self.trunks) * TRUNK_PITCH + WELL_MARGIN + 0.4)

        # n-rows, each on a p-tap strip
        self.ptaps = []
        y = EDGE
        for gate, row in self.n_rows:
            parts = self.parts(row)
            if any(device.spec["pmos"] or not device.spec["thick"] for device, _, _ in parts):
                raise LayoutError(f"{self.top} n-rows hold thick-oxide n-devices only")
            self.ptaps.append((x0, y, 0.0, snap(y + TAP_WIDTH)))
            y = snap(y + TAP_WIDTH + TAP_PTAP)
            self.place_row(parts, gate, x0, y)
            top = max(device.top + device.contact_reach for device, _, _ in parts)
            y = snap(top + PAD_TO_TAP)

        # p-rows in the VDDA well, each on an n-tap strip
        self.well_y0 = snap(max(device.top for device, _, _ in parts) + NDIFF_NWELL + 0.66)
        self.well_y0 = snap(max(self.well_y0, top + 0.3))
        y = snap(self.well_y0 + WELL_MV)
        self.ntaps = []
        for gate, row in self.p_rows:
            parts = self.parts(row)
            if not all(device.spec["pmos"] and device.spec["thick"] for device, _, _ in parts):
                raise LayoutError(f"{self.top} p-rows hold thick-oxide p-devices only")
            self.ntaps.append((x0, y, 0.0, snap(y + TAP_WIDTH)))
            y = snap(y + TAP_WIDTH + MV_TAP_DIFF)
            self.place_row(parts, gate, x0, y)
            y = snap(max(device.top + device.contact_reach for device, _, _ in parts) + PAD_TO_TAP)

        right = max(device.right for row in self.rows for device, _, _ in row["parts"])
        self.ptaps = [(a, b, right, d) for a, b, _, d in self.ptaps]
        self.ntaps = [(a, b, right, d) for a, b, _, d in self.ntaps]
        self.well = (snap(x0 - WELL_MARGIN), self.well_y0, snap(right + WELL_MARGIN),
                     snap(y - PAD_TO_TAP + WELL_MARGIN))
        self.width = snap(self.well[2] + EDGE)
        self.height = snap(self.well[3] + EDGE)

    def place_row(self, parts, gate, x, y):
        # tops aligned, so that one gate bar serves the row
        top = y + max(device.w for device, _, _ in parts)
        for device, _, _ in parts:
            device.x, device.y = snap(x), snap(top - device.w)
            x = device.right + DEVICE_GAP
        nets = []
        for _, even, odd in parts:
            for net in (even, odd):
                if net not in nets:
                    nets.append(net)
        self.rows.append({"parts": parts, "gate": gate, "nets": nets})

    # ----------------------------------------------------------------------
    # drawing
    # ----------------------------------------------------------------------

    def to_trunk(self, net, x, y, height=BAR):
        # met2 from a bar or a gate via out to the net's trunk
        t = self.tcl
        xt = self.trunk_x[net]
        t.rect("m2", xt - 0.2, y - height / 2, x, y + height / 2)
        t.via(2, xt, y)

    def tap(self, diff, contact, box):
        t = self.tcl
        x0, y0, x1, y1 = box
        t.rect(diff, x0, y0, x1, y1)
        t.rect("li", x0, y0, x1, y1)
        t.rect("m1", x0, y0, x1, y1)
        cy = (y0 + y1) / 2
        t.rect(contact, x0 + 0.17, cy - 0.085, x1 - 0.17, cy + 0.085)
        t.rect("mcon", x0 + 0.17, cy - 0.085, x1 - 0.17, cy + 0.085)
        t.via(1, x0 + 0.3, cy)

    def draw(self):
        t = self.tcl
        t.add(PROLOGUE.format(top=self.top))

        t.comment("devices from the kit generators")
        for row in self.rows:
            for device, _, _ in row["parts"]:
                for line in device.gencell():
                    t.add(line)

        t.comment("n-well on VDDA, n-tap strips and p-tap strips")
        t.rect("nwell", *self.well)
        for box in self.ntaps:
            self.tap("mvnsd", "mvnsc", box)
            self.to_trunk("VDDA", box[0] + 0.3, (box[1] + box[3]) / 2)
        for box in self.ptaps:
            self.tap("mvpsd", "mvpsc", box)
            self.to_trunk("VSS", box[0] + 0.3, (box[1] + box[3]) / 2)

        for index, row in enumerate(self.rows):
            self.draw_row(index, row)

        t.comment("trunks on met3, labelled at the top")
        for net, x in self.trunk_x.items():
            t.rect("m3", x - TRUNK_WIDTH / 2, 0, x + TRUNK_WIDTH / 2, self.height)
            if net in self.ports:
                t.label(net, "m3", x - TRUNK_WIDTH / 2, self.height - 0.5, x + TRUNK_WIDTH / 2,
                        self.height, self.ports.index(net) + 1)
        t.add(EPILOGUE.format(gds="$gds_path"))
        return t.text()

    def draw_row(self, index, row):
        t = self.tcl
        parts = row["parts"]
        t.comment(f"row {index}: " + ", ".join(device.name for device, _, _ in parts))

        # one met2 bar a net, each at its own height so that it can run out to the trunk
        low = max(device.y for device, _, _ in parts)
        high = min(device.top for device, _, _ in parts)
        count = len(row["nets"])
        for slot, net in enumerate(row["nets"]):
            y = snap(low + (high - low) * (0.2 + 0.6 * slot / max(count - 1, 1)))
            stripes = []
            for device, even, odd in parts:
                if even == net:
                    stripes += device.stripes(0)
                if odd == net:
                    stripes += device.stripes(1)
            t.rect("m2", min(stripes) - 0.16, y - BAR / 2, max(stripes) + 0.16, y + BAR / 2)
            for x in stripes:
                t.via(1, x, y, sy=BAR)
            self.to_trunk(net, min(stripes), y)

        # gate bar across the row, out to the gate net's trunk
        x1 = max(device.gate_span[1] for device, _, _ in parts)
        y = max(device.gate_y for device, _, _ in parts)
        if len({device.gate_y for device, _, _ in parts}) > 1:
            raise LayoutError(f"{self.top} row {index} mixes device types")
        # the via sits left of the first stripe, clear of its met1
        xv = snap(min(device.x for device, _, _ in parts) - 0.35)
        t.rect("m1", xv, y - 0.115, x1, y + 0.115)
        t.via(1, xv, y)
        self.to_trunk(row["gate"], xv, y, height=0.26)


class RzBias(Bias):
    top    = RZ_TOP
    ports  = RZ_PORTS
    n_rows = grown(N_ROWS, BOOST_N)
    p_rows = grown(P_ROWS, BOOST_P) + BOOST_P_ROWS
    trunks = TRUNKS + BOOST_TRUNKS


# --------------------------------------------------------------------------
# Entry points
# --------------------------------------------------------------------------

def write_tcl(point, path=TCL, gds=GDS, cell=Bias):
    return cell_module.write_tcl(point, path, gds, cell=cell)


def build(point, cell, path, gds):
    drawing = write_tcl(point, path, gds, cell=cell)
    print(f"wrote {path}")
    run_magic(path, gds)
    print(f"wrote {gds} ({drawing.width:.2f} x {drawing.height:.2f} um)")


def main(design_path=design.DESIGN, rz_path=design.RZ_DESIGN):
    build(design.load(design_path), Bias, TCL, GDS)
    build(design.load_rz(rz_path, design_path), RzBias, RZ_TCL, RZ_GDS)
