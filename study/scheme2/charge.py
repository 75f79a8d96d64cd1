# ==========================================================================
# charge.py : line charge of one cell at each FORCE edge
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from scout_pixel import benches
from scout_pixel.waves import crossing, read_table, vector

SYMBOL = benches.RZ_SYMBOL * 1e-9
T0     = benches.RZ_T0 * 1e-9
LEAD   = 0.5e-9
LINES  = {"vsource": "i(vsense_source)", "vcasc": "i(vsense_casc)", "boost": "i(vsense_boost)"}

# The sense sources run from the line to the cell's pin, so a positive
# current is charge that the line gives to the cell.


def integral(time, current, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(np.trapezoid(i, t)), float(np.trapezoid(np.abs(i), t))


def measure(table, symbols=len(benches.RZ_PATTERN)):
    time = vector(table, "time")
    force = vector(table, "v(force_a)")
    level = float(np.median(vector(table, "v(vcore)"))) / 2
    edges = []
    after = T0 - SYMBOL / 2
    for k in range(symbols + 1):
        edges.append(crossing(time, force, level, "fall" if k % 2 else "rise", after=after))
        after = edges[-1]

    # each window holds one edge, from LEAD before it to LEAD before the next
    found = {}
    for line, name in LINES.items():
        current = vector(table, name)
        nets, grosses = [], []
        for k in range(symbols):
            net, gross = integral(time, current, edges[k] - LEAD, edges[k + 1] - LEAD)
            nets.append(net)
            grosses.append(gross)
        nets = np.array(nets) * 1e15
        grosses = np.array(grosses) * 1e15
        found[f"{line}_net_mean_fc"] = float(np.mean(nets))
        found[f"{line}_net_min_fc"] = float(np.min(nets))
        found[f"{line}_net_max_fc"] = float(np.max(nets))
        found[f"{line}_gross_mean_fc"] = float(np.mean(grosses))
        found[f"{line}_gross_max_fc"] = float(np.max(grosses))
        wave = vector(table, f"v({'vboost' if line == 'boost' else line})")[time >= T0]
        found[f"{line}_min_v"] = float(wave.min())
        found[f"{line}_max_v"] = float(wave.max())
    return found


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    for case in ("alone", "edge"):
        found = measure(read_table(folder / f"rz_{case}.txt"))
        for name, value in found.items():
            print(f"{case}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
