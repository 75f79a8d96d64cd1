# ==========================================================================
# powerup.py : junction current of both anodes while dark
# ==========================================================================

from pathlib import Path

import numpy as np

from scout_pixel.figures import powerup as pixel
from scout_pixel.waves import read_table, vector


def as_pixel(table, current):
    # led_pixel's measures read i(vjunction), so the anode current stands in
    return table | {"i(vjunction)": current}


def larger(table):
    return np.maximum(vector(table, "i(vjunction_a)"), vector(table, "i(vjunction_b)"))


def figures(folder):
    folder = Path(folder)
    found = {}

    # the dc sweeps hold EN low throughout, so every point counts
    for sweep in pixel.SWEEPS:
        table = read_table(folder / f"powerup_{sweep}.txt")
        found[f"junction_{sweep}_na"] = float(np.max(larger(table))) * 1e9

    # A carries the ON period of the supply orders
    for order in pixel.ORDERS:
        table = read_table(folder / f"powerup_{order}.txt")
        found[f"junction_{order}_na"] = pixel.largest_dark(as_pixel(table, larger(table))) * 1e9
        found[f"released_{order}_ua"] = pixel.released(as_pixel(table, vector(table, "i(vjunction_a)"))) * 1e6

    found["junction_max_na"] = max(found[f"junction_{name}_na"] for name in pixel.SWEEPS + pixel.ORDERS)
    found["released_ua"] = min(found[f"released_{order}_ua"] for order in pixel.ORDERS)
    return found
