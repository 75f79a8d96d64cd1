# ==========================================================================
# alternate.py : symbol ends with CTRL alternating every 3 ns
# ==========================================================================

import numpy as np

from scout_pixel.figures import cases
from scout_pixel.waves import MeasureError, crossing

SYMBOL = 3e-9
SYMBOLS = 8
GRID_TOLERANCE = 0.5e-9


def symbol_ends(time, ctrl, level, symbols=SYMBOLS, symbol=SYMBOL):
    # Symbols start at the CTRL crossings, falling first. A symbol ends
    # where the next one starts, and the last one a symbol length after its
    # start, so each end is read before the pixel answers the next edge.
    starts = []
    after = time[0]
    for index in range(symbols):
        edge = "fall" if index % 2 == 0 else "rise"
        starts.append(crossing(time, ctrl, level, edge, after))
        after = starts[-1]
    lengths = np.diff(starts)
    if np.any(np.abs(lengths - symbol) > GRID_TOLERANCE):
        raise MeasureError(f"CTRL edges are off the {symbol:g} s grid: {lengths}")
    ends = np.array(starts[1:] + [starts[-1] + symbol])
    if ends[-1] > time[-1]:
        raise MeasureError(f"run ends at {time[-1]:g} s, before the last symbol ends at {ends[-1]:g} s")
    return ends


def measure(time, current, ctrl, level, final):
    ends = symbol_ends(time, ctrl, level)
    values = np.interp(ends, time, current)
    on_ends, off_ends = values[0::2], values[1::2]
    return {"on_err_pct": float(np.max(np.abs(on_ends - final))) / final * 100.0,
            "off_residue_pct": float(np.max(off_ends)) / final * 100.0}


RULES = {"on_err_pct": "max", "off_residue_pct": "max"}


def figures(folder):
    return cases.measure_cases(folder, "alternate", measure, cases.VECTORS, RULES)
