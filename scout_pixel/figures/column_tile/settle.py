# ==========================================================================
# settle.py : turn-on of every pixel of the tile, worst pixel
# ==========================================================================

from pathlib import Path

from scout_pixel.figures.column_tile import currents
from scout_pixel.figures.settle import SETTLE_DELAY
from scout_pixel.layout.tile import PIXELS
from scout_pixel.waves import MeasureError, crossing, read_log, read_table, vector

import numpy as np


def pixel_figures(time, current, ctrl, level, final):
    """Error from 3 ns after CTRL falls to the run's end, and overshoot from
    the fall, both in % of the pixel's final current."""
    start = crossing(time, ctrl, level, "fall")
    settled = start + SETTLE_DELAY
    if time[-1] < settled:
        raise MeasureError(f"run ends at {time[-1]:g} s, before 3 ns after CTRL falls at {start:g} s")
    late = time > settled
    tail = np.concatenate((np.interp([settled], time, current), current[late]))
    err = float(np.max(np.abs(tail - final))) / final * 100.0
    over = max(0.0, float(np.max(current[time >= start] - final)) / final * 100.0)
    return err, over


def ctrl(table, index):
    # the schematic's hierarchical name, or the extracted tile's flat one
    names = (f"v(xtile.xpixel_{index}.ctrl)", f"v(xtile.xpixel_{index}_ctrl)")
    for name in names:
        if name in table:
            return table[name]
    raise MeasureError(f"vector {names[0]} is missing, and {names[1]} too")


def figures(folder, pixels=PIXELS):
    folder = Path(folder)
    final = currents(read_log(folder / "run.log"), "ifinal", pixels)
    table = read_table(folder / "settle.txt")
    time = vector(table, "time")
    level = float(np.max(vector(table, "v(vcore)"))) / 2
    errors, overshoots = [], []
    for index in range(pixels):
        err, over = pixel_figures(time, vector(table, f"i(vjunction_{index})") * 1e6,
                                  ctrl(table, index), level,
                                  final[index])
        errors.append(err)
        overshoots.append(over)
    worst = int(np.argmax(errors))
    return {"err_3ns_pct":   max(errors),
            "overshoot_pct": max(overshoots),
            "worst_pixel":   float(worst),
            "err_first_pct": errors[0],
            "err_last_pct":  errors[-1]}
