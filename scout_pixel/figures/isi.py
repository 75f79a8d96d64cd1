# ==========================================================================
# isi.py : step and hold symbol means of the pattern 0 1 1 0 0
# ==========================================================================

from scout_pixel.figures import cases
from scout_pixel.waves import crossing, window_means

SYMBOL = 3e-9


def measure(time, current, ctrl, level, final, symbol=SYMBOL):
    # the 01 step symbol starts at the CTRL fall, the 11 hold one after it
    start = crossing(time, ctrl, level, "fall")
    step, hold = window_means(time, current, [start, start + symbol], symbol)
    return {"step_err_pct": (step - final) / final * 100.0,
            "hold_err_pct": (hold - final) / final * 100.0}


RULES = {"step_err_pct": "signed", "hold_err_pct": "signed"}


def figures(folder):
    return cases.measure_cases(folder, "isi", measure, cases.VECTORS, RULES)
