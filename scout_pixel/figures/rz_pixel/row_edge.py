# ==========================================================================
# row_edge.py : copied row edge against 32 real rz_pixel cells
# ==========================================================================

from pathlib import Path

import numpy as np

from scout_pixel.figures.rz_pixel import finals, rz
from scout_pixel.waves import MeasureError, extreme, read_log, read_table, vector, window_means

# Both decks hold the same equations for identical cells on ideal supplies,
# so only the solver parts them.
AGREEMENT_PP = 0.5


def symbols(folder):
    # signed mean and end error of every symbol of the row-edge case, in %
    # of its carrier's final current (an OFF symbol's end against zero)
    folder = Path(folder)
    currents = finals(read_log(folder / "run.log"), "edge")
    table = read_table(folder / "rz_edge.txt")
    time = vector(table, "time")
    total = rz.summed(table)
    starts = rz.symbol_windows(table, rz.DATA)
    final = np.array([currents[rz.carrier(k)] for k in range(len(rz.DATA))])
    on = np.array([bit == "1" for bit in rz.DATA])
    means = window_means(time, total, starts, rz.SYMBOL)
    ends = np.interp(starts + rz.SYMBOL, time, total)
    return {"mean": (means - final * on) / final * 100.0,
            "end": (ends - final * on) / final * 100.0}


def compare(copied_folder, real_folder):
    copied = symbols(copied_folder)
    real = symbols(real_folder)
    found = {}
    for kind in ("mean", "end"):
        difference = copied[kind] - real[kind]
        for k, bit in enumerate(rz.DATA):
            found[f"{kind}_{k}_copied_pct"] = float(copied[kind][k])
            found[f"{kind}_{k}_real_pct"] = float(real[kind][k])
            found[f"{kind}_{k}_difference_pp"] = float(difference[k])
        found[f"{kind}_difference_pp"] = float(extreme(difference))
    return found


def misses(found):
    # every symbol past the agreement, empty when the decks agree
    missed = []
    for kind in ("mean", "end"):
        for k in range(len(rz.DATA)):
            name = f"{kind}_{k}_difference_pp"
            if name not in found:
                raise MeasureError(f"the comparison has no {name}")
            if abs(found[name]) > AGREEMENT_PP:
                missed.append(f"symbol {k} {kind}: copied {found[f'{kind}_{k}_copied_pct']:+.3f} %, "
                              f"real {found[f'{kind}_{k}_real_pct']:+.3f} %, {found[name]:+.3f} pp")
    return missed
