# ==========================================================================
# supply.py : ON-symbol shift under droop and switching neighbours
# ==========================================================================

from pathlib import Path

import numpy as np

from scout_pixel import benches
from scout_pixel.figures.rz_pixel import SUBPIXELS, finals
from scout_pixel.figures.rz_pixel.rz import SYMBOL, T0, carrier, summed, symbol_windows
from scout_pixel.waves import MeasureError, extreme, read_log, read_table, vector, window_means

DATA  = benches.RZ_PATTERN * benches.RZ_REPEATS + "0"
RUNS  = ("ref", "agg")
RAILS = ("vsource", "vcasc", "vboost")


def symbol_means(table, data=DATA):
    starts = symbol_windows(table, data)
    return window_means(vector(table, "time"), summed(table), starts, SYMBOL)


def figures(folder):
    folder = Path(folder)
    currents = finals(read_log(folder / "run.log"))
    tables = {run: read_table(folder / f"supply_{run}.txt") for run in RUNS}
    means = {}
    for run, table in tables.items():
        try:
            means[run] = symbol_means(table)
        except MeasureError as error:
            raise MeasureError(f"supply_{run}: {error}") from error

    # shift of each ON symbol, by its carrier
    shifts = {subpixel: [] for subpixel in SUBPIXELS}
    for k, bit in enumerate(DATA):
        if bit == "1":
            final = currents[carrier(k)]
            shifts[carrier(k)].append((means["agg"][k] - means["ref"][k]) / final * 100.0)
    every = shifts["a"] + shifts["b"]
    found = {"ion_shift_pct":        float(max(abs(shift) for shift in every)),
             "ion_shift_signed_pct": float(extreme(every))}
    for subpixel in SUBPIXELS:
        found[f"ion_shift_{subpixel}_pct"] = float(max(abs(shift) for shift in shifts[subpixel]))

    # rails of the aggressed run once the sequence starts
    time = vector(tables["agg"], "time")
    after = time >= T0
    for rail in RAILS:
        wave = vector(tables["agg"], f"v({rail})")[after]
        found[f"{rail}_min_v"] = float(wave.min())
        found[f"{rail}_max_v"] = float(wave.max())
    return found
