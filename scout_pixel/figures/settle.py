# ==========================================================================
# settle.py : settling, overshoot and node A peak after turn-on
# ==========================================================================

import numpy as np

from scout_pixel.figures import cases
from scout_pixel.waves import MeasureError, crossing

SETTLE_DELAY = 3e-9


def window_figures(time, current, node_a, vdda, start, end, final):
    settled = start + SETTLE_DELAY

    # error from 3 ns after the CTRL crossing to the window end, edge point included
    late = (time > settled) & (time <= end)
    tail = np.concatenate((np.interp([settled], time, current), current[late]))
    err = float(np.max(np.abs(tail - final))) / final * 100.0

    # overshoot over the window, never negative
    inside = (time >= start) & (time <= end)
    over = max(0.0, float(np.max(current[inside] - final)) / final * 100.0)

    # node A peak during the kick against the pixel's VDDA
    peak_index = np.flatnonzero(inside)[np.argmax(node_a[inside])]
    peak = float(node_a[peak_index])
    margin = (float(vdda[peak_index]) - peak) * 1e3
    return {"err_3ns_pct": err, "overshoot_pct": over,
            "node_a_peak_v": peak, "node_a_margin_mv": margin}


def measure(time, current, ctrl, node_a, vdda, level, final):
    start = crossing(time, ctrl, level, "fall")
    if time[-1] < start + SETTLE_DELAY:
        raise MeasureError(f"run ends at {time[-1]:g} s, before 3 ns after CTRL falls at {start:g} s")
    return window_figures(time, current, node_a, vdda, start, time[-1], final)


RULES = {
    "err_3ns_pct":      "max",
    "overshoot_pct":    "max",
    "node_a_peak_v":    "max",
    "node_a_margin_mv": "min",
}


VECTORS = cases.VECTORS + ("v(xdut.a)", "v(vdda)")


def figures(folder):
    return cases.measure_cases(folder, "settle", measure, VECTORS, RULES)
