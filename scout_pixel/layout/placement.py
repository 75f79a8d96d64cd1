# ==========================================================================
# placement.py : device placement of one subpixel
# ==========================================================================

from scout_pixel.layout.devices import (A21O_MIRRORED, A21O_RAIL, A21O_TURNED,
                                        A21O_WELL_GAP, BUS_M3, CELL_GAP, CONTACT_EDGE, DEVICE_GAP,
                                        GATE_EXTENSION, LATCHUP_REACH, M3_SPACE, M4_SPACE,
                                        MIM_CAPM_M3, MIM_M3, MIM_PLATE_SPACE, MIM_SPACE, MIM_STRIP,
                                        MV_TAP_DIFF, NDIFF_MVWELL, NDIFF_NWELL, PAD_M3,
                                        PTAP_MVDIFF, PTAP_MVNDIFF, PTAP_NWELL, RES_HEAD, RES_SPACE,
                                        RES_URPM_X, RING_BOTTOM_INSET, RING_INSET, RING_WIDTH,
                                        ROW_GAP, TAP_WIDTH, VCASC_RISE, WELL_EDGE, WELL_LV,
                                        WELL_MV, WELL_PAD, WELL_SPACE, Box, Frame, LayoutError,
                                        snap, um)


class Subpixel:
    """Devices of one subpixel, planned in its own frame and placed in the
    cell through a Frame, so that a cell can hold a mirrored copy."""

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------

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
        t1.x = self.upper_start(x0)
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
                        t3.stripes(1)[0] - CONTACT_EDGE - t4.pitch,
                        self.t4_floor()))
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

    def upper_start(self, x0):
        # first x of t1, after any devices that lead the upper row
        return x0

    def t4_floor(self):
        # lowest x of t4 beyond the rules above
        return 0.0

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
        strip = A21O_WELL_GAP + self.cell_nwell[1] + 2 * WELL_LV + t5.width + WELL_EDGE
        xb = snap(max(self.well_b.x1, max(self.ring_min_right, self.ring_min_width) - strip))
        self.ax = snap(xb + A21O_WELL_GAP)
        self.ay = snap(self.well_b_y0 + self.cell_nwell[2])
        self.lv_x0 = snap(self.ax + self.cell_nwell[1])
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

    # ----------------------------------------------------------------------
    # a21o frame
    # ----------------------------------------------------------------------

    def a21o(self, x, y):
        # clockwise turn: kit (x, y) lands at (ax + y, ay - x)
        return snap(self.ax + y), snap(self.ay - x)

    # ----------------------------------------------------------------------
    # devices in the cell
    # ----------------------------------------------------------------------

    def place(self, tcl, origin=(0.0, 0.0), mirror=False, logic_name="U1"):
        # Every later shape of this subpixel goes through the same frame.
        frame = Frame(origin[0], origin[1], mirror)
        tcl.frame = frame
        tcl.comment("devices from the kit generators")
        for device in self.dev.values():
            for line in device.gencell(frame):
                tcl.add(line)
        tcl.comment("resistor and MIM capacitors of the CL node")
        for device in self.pas.values():
            for line in device.gencell(frame):
                tcl.add(line)
        tcl.comment(f"logic cell {self.logic} from PDK_ROOT, turned clockwise")
        x, y = frame.map(self.ax, self.ay)
        orient = A21O_MIRRORED if mirror else A21O_TURNED
        tcl.add(f"place {self.logic} {logic_name} {orient} {um(x)} {um(y)}")
        return frame

