# ==========================================================================
# supply.py : ON-current shift of the steady pixel
# ==========================================================================

from pathlib import Path

from scout_pixel import benches
from scout_pixel.waves import MeasureError, extreme, figure, read_log, read_table, vector, window_means

SYMBOL = benches.SYMBOL * 1e-9


def grid(start=benches.T_START, stop=benches.T_STOP):
    count = round((stop - start) / benches.SYMBOL)
    return [(start + k * benches.SYMBOL) * 1e-9 for k in range(count)]


def symbol_start(time):
    return benches.T_START + ((time - benches.T_START) // benches.SYMBOL) * benches.SYMBOL


def parts(recover=benches.T_RECOVER):
    # each part starts with the symbol that holds its first edge
    droop = symbol_start(benches.T_DROOP)
    recovery = symbol_start(recover)
    return {"aggressors": (benches.T_START, droop), "droop": (droop, recovery),
            "recovery": (recovery, benches.T_STOP)}


# run: its waveform file, the recovery edge and the suffix of its parts
RUNS = {"held":     ("supply.txt", benches.T_RECOVER, ""),
        "toggling": ("supply_toggling.txt", benches.T_RECOVER_TOGGLING, "_toggling")}


def shifts(time, current, reference):
    if reference <= 0:
        raise MeasureError(f"the operating-point ON current is not positive: {reference}")
    starts = grid()
    means = window_means(time, current, starts, SYMBOL)
    return starts, (means - reference) / reference * 100.0


def run_figures(folder, waves, reference, recover=benches.T_RECOVER, suffix=""):
    # one run's largest shift and its parts, lines named with suffix
    table = read_table(folder / waves)
    time = vector(table, "time")
    starts, shift = shifts(time, vector(table, "i(vjunc_dut)"), reference)
    found = {}
    for part, (begin, end) in parts(recover).items():
        inside = [value for start, value in zip(starts, shift) if begin * 1e-9 <= start < end * 1e-9]
        found[f"shift_{part}{suffix}_pct"] = extreme(inside)
    for line in ("vsource", "vcasc"):
        wave = vector(table, f"v({line})")
        after = time >= benches.T_START * 1e-9
        found[f"{line}_min{suffix}_v"] = float(wave[after].min())
        found[f"{line}_max{suffix}_v"] = float(wave[after].max())
    return abs(extreme(shift)), found


def figures(folder):
    folder = Path(folder)
    reference = figure(read_log(folder / "run.log"), "ion_op_ua") * 1e-6
    found = {}
    worst = []
    for waves, recover, suffix in RUNS.values():
        largest, run = run_figures(folder, waves, reference, recover, suffix)
        worst.append(largest)
        found |= run
    return {"ion_shift_pct": max(worst)} | found
