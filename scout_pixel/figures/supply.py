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


def parts():
    # each part starts with the symbol that holds its first edge
    droop = symbol_start(benches.T_DROOP)
    recover = symbol_start(benches.T_RECOVER)
    return {"aggressors": (benches.T_START, droop), "droop": (droop, recover),
            "recovery": (recover, benches.T_STOP)}


def shifts(time, current, reference):
    if reference <= 0:
        raise MeasureError(f"the operating-point ON current is not positive: {reference}")
    starts = grid()
    means = window_means(time, current, starts, SYMBOL)
    return starts, (means - reference) / reference * 100.0


def figures(folder):
    folder = Path(folder)
    reference = figure(read_log(folder / "run.log"), "ion_op_ua") * 1e-6
    table = read_table(folder / "supply.txt")
    time = vector(table, "time")
    starts, shift = shifts(time, vector(table, "i(vjunc_dut)"), reference)
    found = {"ion_shift_pct": abs(extreme(shift))}
    for name, (begin, end) in parts().items():
        inside = [value for start, value in zip(starts, shift) if begin * 1e-9 <= start < end * 1e-9]
        found[f"shift_{name}_pct"] = extreme(inside)
    for name in ("vsource", "vcasc"):
        wave = vector(table, f"v({name})")
        after = time >= benches.T_START * 1e-9
        found[f"{name}_min_v"] = float(wave[after].min())
        found[f"{name}_max_v"] = float(wave[after].max())
    return found
