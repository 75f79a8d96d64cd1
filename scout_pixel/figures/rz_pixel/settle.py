# ==========================================================================
# settle.py : turn-on of each subpixel after one forced-OFF symbol
# ==========================================================================

from pathlib import Path

from scout_pixel import benches
from scout_pixel.figures import cases, settle
from scout_pixel.figures.rz_pixel import SUBPIXELS, finals
from scout_pixel.waves import MeasureError, crossing, read_log, read_table, vector

# The held window that ends with the run is short by the logic delay, so
# both lengths are allowed 1 ns.
HOLD_MIN = (benches.RZ_SETTLE_HOLD - 1.0) * 1e-9
OFF_MIN  = (benches.RZ_SETTLE_OFF - 1.0) * 1e-9
OFF_MAX  = (benches.RZ_SETTLE_OFF + 1.0) * 1e-9

VECTORS = ("time", "i(vjunction_{})", "v(xdut.ctrl_{})", "v(xdut.a_{})", "v(vdda)")


def transitions(time, ctrl, level):
    # every CTRL crossing in time order, as (time, edge)
    found = []
    edge = "fall" if ctrl[0] >= level else "rise"
    after = time[0]
    while True:
        try:
            at = crossing(time, ctrl, level, edge, after)
        except MeasureError:
            return found
        if found and at <= found[-1][0]:
            raise MeasureError(f"CTRL crosses {level:g} V twice at {at:g} s")
        found.append((at, edge))
        edge = "rise" if edge == "fall" else "fall"
        after = at


def window(time, ctrl, level):
    # the held ON period that follows one forced-OFF symbol
    edges = transitions(time, ctrl, level)
    windows = []
    for index, (start, edge) in enumerate(edges):
        if edge != "fall" or index == 0:
            continue
        off = start - edges[index - 1][0]
        end = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        if end - start >= HOLD_MIN and OFF_MIN <= off <= OFF_MAX:
            windows.append((start, end))
    if len(windows) != 1:
        raise MeasureError(f"CTRL has {len(windows)} ON periods of {HOLD_MIN * 1e9:g} ns or more after "
                           f"{OFF_MIN * 1e9:g} to {OFF_MAX * 1e9:g} ns OFF, expected exactly one")
    return windows[0]


def measure(time, current, ctrl, node_a, vdda, level, final):
    start, end = window(time, ctrl, level)
    return settle.window_figures(time, current, node_a, vdda, start, end, final)


RULES = {
    "err_3ns_pct":      "max",
    "overshoot_pct":    "max",
    "node_a_peak_v":    "max",
    "node_a_margin_mv": "min",
}


def worst(measured, rules=RULES):
    # measured: alone_a, edge_b and so on -> figures; the worst, then each
    result = {}
    for name, rule in rules.items():
        result[name] = cases.PICK[rule]([found[name] for found in measured.values()])
    for key, found in measured.items():
        for name in rules:
            result[cases.case_name(name, key)] = found[name]
    return result


def figures(folder):
    folder = Path(folder)
    found = read_log(folder / "run.log")
    measured = {}
    for case in cases.CASES:
        currents = finals(found, case)
        table = read_table(folder / f"settle_{case}.txt")
        level = cases.core_level(table)
        for subpixel in SUBPIXELS:
            waves = [vector(table, name.format(subpixel)) for name in VECTORS]
            try:
                measured[f"{case}_{subpixel}"] = measure(*waves, level, currents[subpixel])
            except MeasureError as error:
                raise MeasureError(f"settle_{case}, subpixel {subpixel}: {error}") from error
    return worst(measured)
