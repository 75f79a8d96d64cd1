# ==========================================================================
# ring.py : guard ring, wells and their taps
# ==========================================================================

from scout_pixel.layout.devices import (CONTACT, RING_BOTTOM_INSET, RING_CONTACT, RING_INSET,
                                        RING_TAP, RING_WIDTH, Box)


class Ring:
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

