# ==========================================================================
# powerup.py : junction current while the pixel must stay dark
# ==========================================================================

from pathlib import Path

import numpy as np

from scout_pixel.equations import VCORE_RANGE, VDDA_DROOP
from scout_pixel.waves import MeasureError, crossing, read_table, vector

# Supplies count as in range from the droop level of VDDA and over the
# VCORE range, with 1 mV for the rounding of the corner's VCORE. EN counts
# as high from 90 % of the lowest VCORE.
VDDA_LOW  = VDDA_DROOP
CORE_LOW  = VCORE_RANGE[0] - 1e-3
CORE_HIGH = VCORE_RANGE[2] + 1e-3
EN_HIGH   = 0.9 * VCORE_RANGE[0]

SWEEPS = ("dc_core_off", "dc_core_on")
ORDERS = ("order_a", "order_b")


def dark(vdda, vcore, en):
    # where the pixel must stay dark: EN low or a supply out of its range
    return (en < EN_HIGH) | (vdda < VDDA_LOW) | (vcore < CORE_LOW) | (vcore > CORE_HIGH)


def largest_dark(table):
    current = vector(table, "i(vjunction)")
    mask = dark(vector(table, "v(vdda)"), vector(table, "v(vcore)"), vector(table, "v(en)"))
    if not mask.any():
        raise MeasureError("the run never holds the pixel dark")
    return float(np.max(current[mask]))


def released(table):
    # the ON current at the end of the ON period, once EN is high
    time = vector(table, "time")
    row = vector(table, "v(row)")
    level = EN_HIGH / 2.0
    on = crossing(time, row, level, "fall", after=time[0])
    off = crossing(time, row, level, "rise", after=on)
    return float(np.interp(off, time, vector(table, "i(vjunction)")))


def figures(folder):
    folder = Path(folder)
    found = {}
    # the dc sweeps hold EN low throughout, so every point counts
    for sweep in SWEEPS:
        table = read_table(folder / f"powerup_{sweep}.txt")
        found[f"junction_{sweep}_na"] = float(np.max(vector(table, "i(vjunction)"))) * 1e9
    releases = []
    for order in ORDERS:
        table = read_table(folder / f"powerup_{order}.txt")
        found[f"junction_{order}_na"] = largest_dark(table) * 1e9
        releases.append(released(table) * 1e6)
    found["junction_max_na"] = max(found[f"junction_{name}_na"] for name in SWEEPS + ORDERS)
    found["released_ua"] = min(releases)
    return found
