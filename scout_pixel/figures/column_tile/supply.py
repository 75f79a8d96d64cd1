# ==========================================================================
# supply.py : ON-current shift of the last pixel, others switching
# ==========================================================================

from pathlib import Path

from scout_pixel import tile_benches as timing
from scout_pixel.layout.tile import PIXELS
from scout_pixel.waves import MeasureError, extreme, figure, read_log, read_table, vector, window_means

SYMBOL = timing.SYMBOL * 1e-9


def grid():
    count = round((timing.T_STOP - timing.T_START) / timing.SYMBOL)
    return [(timing.T_START + k * timing.SYMBOL) * 1e-9 for k in range(count)]


def run_figures(folder, waves, pixels, reference, suffix=""):
    # one run's largest shift and its parts, named with suffix
    table = read_table(folder / waves)
    time = vector(table, "time")
    current = vector(table, f"i(vjunction_{pixels - 1})")
    starts = grid()
    if time[-1] < starts[-1] + SYMBOL * (1 - 1e-9):
        raise MeasureError(f"{waves}: run ends at {time[-1]:g} s, before the last symbol ends")
    shift = (window_means(time, current, starts, SYMBOL) - reference) / reference * 100.0
    droop = timing.T_START + ((timing.T_DROOP - timing.T_START) // timing.SYMBOL) * timing.SYMBOL
    switching = [value for start, value in zip(starts, shift) if start < droop * 1e-9]
    drooped = [value for start, value in zip(starts, shift) if start >= droop * 1e-9]
    found = {f"shift_switching{suffix}_pct": float(extreme(switching)),
             f"shift_droop{suffix}_pct":     float(extreme(drooped))}
    for name in ("vsource", "vcasc"):
        wave = vector(table, f"v({name})")
        found[f"{name}_min{suffix}_v"] = float(wave.min())
        found[f"{name}_max{suffix}_v"] = float(wave.max())
    return float(abs(extreme(shift))), found


# run: its waveform file and the suffix of its figures
RUNS = {"held": ("supply.txt", ""), "toggling": ("supply_toggling.txt", "_toggling")}


def figures(folder, pixels=PIXELS):
    folder = Path(folder)
    reference = figure(read_log(folder / "run.log"), "ion_op_ua") * 1e-6
    if reference <= 0:
        raise MeasureError(f"the operating-point ON current is not positive: {reference}")
    found = {}
    worst = []
    for waves, suffix in RUNS.values():
        largest, run = run_figures(folder, waves, pixels, reference, suffix)
        worst.append(largest)
        found |= run
    return {"ion_shift_pct": max(worst)} | found
