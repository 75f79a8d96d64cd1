# ==========================================================================
# routing.py : Tcl writer, vias, bars and buses of the pixel
# ==========================================================================

from scout_pixel.layout.devices import (A21O_RAIL, ANODE_M4, ANODE_PAD, BAR, BUS_M3, COL_WIDTH,
                                        GRID, PAD_M3, RING_BOTTOM_INSET, RING_INSET, RING_WIDTH,
                                        VCORE_WIDTH, VDDA_BAR, VDDA_PITCH, VDDA_STACK, Frame,
                                        LayoutError, snap, um)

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
        self.frame = Frame()

    def add(self, line=""):
        self.lines.append(line)

    def comment(self, text):
        self.add()
        self.add(f"# {text}")

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0 = self.frame.map(x0, y0)
        x1, y1 = self.frame.map(x1, y1)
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
        x0, y0 = self.frame.map(x0, y0)
        x1, y1 = self.frame.map(x1, y1)
        x0, x1 = sorted((x0, x1))
        self.add(f"pin {name} {layer} {um(x0)} {um(y0)} {um(x1)} {um(y1)} "
                 f"{'' if port is None else port}".rstrip())
        return x0, y0, x1, y1

    def text(self):
        return "\n".join(self.lines) + "\n"


# --------------------------------------------------------------------------
# Pixel routing
# --------------------------------------------------------------------------

class Routing:
    # ----------------------------------------------------------------------
    # drawing helpers
    # ----------------------------------------------------------------------

    @staticmethod
    def free_x(lo, hi, blocked, prefer, what):
        steps = int((hi - lo) / GRID)
        free = [snap(lo + k * GRID) for k in range(steps + 1)]
        free = [x for x in free if all(x <= a or x >= b for a, b in blocked)]
        if not free:
            raise LayoutError(f"no room for the {what}")
        return min(free, key=lambda x: (abs(x - prefer), x))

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
        bottom = self.ay - self.cell_width
        t.rect("m1", rail0, self.ring_top - 0.1, rail1, bottom + 0.05)
        x = t6.stripes(0)[0]
        t.rect("m1", x - 0.115, self.ay - 0.05, x + 0.115, t6.y + 0.05)
        t.rect("m1", min(rail0, x - 0.115), self.ay - 0.3, max(rail1, x + 0.115), self.ay)

        t.comment("CTRL: a21o X to t5, t6, t4 and t7")
        cx, cy = self.a21o(*self.pin_x)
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

        self.draw_pins()

    pins_comment = "ROW, ROW_PREV and COL pins"

    def draw_pins(self):
        t = self.tcl
        t.comment(self.pins_comment)
        self.row_y = self.a21o(*self.pin_row)[1]
        self.row_prev_y = self.a21o(*self.pin_row_prev)[1]
        for pin in (self.pin_row, self.pin_row_prev):
            x, y = self.a21o(*pin)
            t.via(0, x, y)
            t.via(1, x, y)
            t.via(2, x, y)
        self.draw_col_pin()

    def draw_col_pin(self):
        t = self.tcl
        x, y = self.a21o(*self.pin_col)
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
            t.label(name, "m3", 0, y - BUS_M3 / 2, 0.4, y + BUS_M3 / 2, self.ports.index(name) + 1)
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
        t.label("VDDA", "m4", self.neck_x[0], h - 0.5, self.neck_x[1], h, self.ports.index("VDDA") + 1)
        clear = VDDA_STACK[0] / 2 + PAD_M3 / 2 + 0.35
        for x in vdda:
            if all(abs(x - b) > clear for b in self.a_links):
                t.stack(x, self.vdda_up_y, 2, 4, VDDA_STACK)
            if self.tap_lower is not None:
                t.stack(x, self.vdda_low_y, 2, 4, VDDA_STACK)
        t.rect("m4", self.voff_x[0], 0, self.voff_x[1], h)
        t.label("VOFF", "m4", self.voff_x[0], h - 0.5, self.voff_x[1], h, self.ports.index("VOFF") + 1)
        t4 = self.dev["t4"]
        t.rect("m4", min(t4.stripes(0)) - 0.2, t4.y + 0.35, self.voff_x[1], t4.top - 0.35)
        for name, cx, width in (("COL", self.col_cx, COL_WIDTH), ("VCORE", self.vcore_cx, VCORE_WIDTH)):
            t.rect("m4", cx - width / 2, 0, cx + width / 2, h)
            t.label(name, "m4", cx - width / 2, h - 0.5, cx + width / 2, h, self.ports.index(name) + 1)
        t.rect("m4", self.vss_x[0], 0, self.vss_x[1], h)
        t.label("VSS", "m4", self.vss_x[0], h - 0.5, self.vss_x[1], h, self.ports.index("VSS") + 1)

        t.comment("VCORE and VSS stacks")
        t.stack(self.vcore_cx, (self.tap_core.y0 + self.tap_core.y1) / 2, 1, 4)
        t.stack(self.vcore_cx, self.vcore_stack_y(), 1, 4)
        ring_x = self.width - RING_INSET - RING_WIDTH / 2
        for y in (RING_BOTTOM_INSET + RING_WIDTH / 2, self.vdda_low_y, self.vdda_up_y):
            t.stack(ring_x, y, 1, 4)

    def vcore_stack_y(self):
        return snap(self.row_y + 1.0)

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
        self.pad = (cx - half, cy - half, cx + half, cy + half)
        t.rect("m5", cx - half, cy - half, cx + half, cy + half)
        t.label("ANODE", "m5", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5, self.ports.index("ANODE") + 1)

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
