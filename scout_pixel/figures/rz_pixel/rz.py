# ==========================================================================
# rz.py : symbol ends and means of the return-to-zero sequence
# ==========================================================================

from pathlib import Path

import numpy as np

from scout_pixel import benches
from scout_pixel.figures import cases
from scout_pixel.figures.rz_pixel import finals
from scout_pixel.waves import MeasureError, crossing, extreme, read_log, read_table, vector, window_means

T0             = benches.RZ_T0 * 1e-9
SYMBOL         = benches.RZ_SYMBOL * 1e-9
GRID_TOLERANCE = 0.5e-9
DELAY_MAX      = 1e-9
DATA           = benches.RZ_PATTERN + "0"


def carrier(k):
    return "a" if k % 2 else "b"


def summed(table):
    return vector(table, "i(vjunction_a)") + vector(table, "i(vjunction_b)")


def symbol_windows(table, data):
    # start of each symbol's window: its FORCE_A edge plus the logic delay
    time = vector(table, "time")
    force = vector(table, "v(force_a)")
    level = cases.core_level(table)

    # edges, the first a FORCE_A rise within half a symbol of T0
    edges = [crossing(time, force, level, "rise", after=T0 - SYMBOL / 2)]
    if edges[0] > T0 + SYMBOL / 2:
        raise MeasureError(f"FORCE_A first rises at {edges[0]:g} s, over half a symbol after {T0:g} s")
    for k in range(1, len(data)):
        edges.append(crossing(time, force, level, "fall" if k % 2 else "rise", after=edges[-1]))
    edges = np.array(edges)
    lengths = np.diff(edges)
    if np.any(np.abs(lengths - SYMBOL) > GRID_TOLERANCE):
        raise MeasureError(f"FORCE_A edges are off the {benches.RZ_SYMBOL:g} ns grid, "
                           f"symbols of {np.round(lengths * 1e9, 3)} ns")

    # logic delay, from each ON symbol's edge to its carrier's CTRL fall. A
    # carrier that does not turn ON within the limit gives no delay, so that
    # its symbol is judged by its current and not refused.
    delays = []
    for k, bit in enumerate(data):
        if bit != "1":
            continue
        ctrl = vector(table, f"v(xdut.ctrl_{carrier(k)})")
        try:
            delay = crossing(time, ctrl, level, "fall", after=edges[k]) - edges[k]
        except MeasureError:
            continue
        if delay < DELAY_MAX:
            delays.append(delay)
    if not delays:
        raise MeasureError(f"no fall of an ON symbol's carrier CTRL within {DELAY_MAX * 1e9:g} ns "
                           f"of its edge, so the logic delay is unknown")
    return edges + float(np.mean(delays))


def measure(table, currents, data=DATA):
    time = vector(table, "time")
    total = summed(table)
    starts = symbol_windows(table, data)
    means = window_means(time, total, starts, SYMBOL)
    ends = np.interp(starts + SYMBOL, time, total)
    final = np.array([currents[carrier(k)] for k in range(len(data))])
    on = np.array([bit == "1" for bit in data])

    # symbol means against final, split by the symbol before
    error = (means - final) / final * 100.0
    steps = [error[k] for k in range(1, len(data)) if data[k - 1:k + 1] == "01"]
    holds = [error[k] for k in range(1, len(data)) if data[k - 1:k + 1] == "11"]
    return {"on_err_pct":      float(np.max(np.abs(ends[on] - final[on]) / final[on])) * 100.0,
            "off_residue_pct": float(np.max(ends[~on] / final[~on])) * 100.0,
            "step_err_pct":    float(extreme(steps)),
            "hold_err_pct":    float(extreme(holds))}


RULES = {
    "on_err_pct":      "max",
    "off_residue_pct": "max",
    "step_err_pct":    "signed",
    "hold_err_pct":    "signed",
}


def figures(folder):
    folder = Path(folder)
    found = read_log(folder / "run.log")
    per_case = {}
    for case in cases.CASES:
        currents = finals(found, case)
        table = read_table(folder / f"rz_{case}.txt")
        try:
            per_case[case] = measure(table, currents)
        except MeasureError as error:
            raise MeasureError(f"rz_{case}: {error}") from error
    return cases.worse(per_case, RULES)
