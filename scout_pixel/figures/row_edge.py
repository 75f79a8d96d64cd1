# ==========================================================================
# row_edge.py : copied row edge against real pixels on the lines
# ==========================================================================

from pathlib import Path

import numpy as np

from scout_pixel.figures import cases, settle
from scout_pixel.waves import MeasureError, crossing, figure, read_log, read_table, vector

# The two decks hold the same equations, since the pixels are identical and
# the supplies ideal, so only the solver can part them: reltol 0.1 %, with
# truncation error allowed up to trtol = 7 times that on each sample.
FIGURE_AGREEMENT_PP  = 0.5
SAMPLE_AGREEMENT_PCT = 1.0

FIGURES = ("err_3ns_pct", "overshoot_pct")


def load(folder):
    # the row-edge waveforms of one run and its final current in A
    folder = Path(folder)
    final = figure(read_log(folder / "run.log"), "ifinal_edge_ua") * 1e-6
    if final <= 0:
        raise MeasureError(f"final current of the row edge in {folder} is not positive: {final:g} A")
    return read_table(folder / "settle_edge.txt"), final


def edge_figures(table, final):
    return settle.measure(*[vector(table, name) for name in settle.VECTORS], cases.core_level(table), final)


def turn_on(table):
    return crossing(vector(table, "time"), vector(table, "v(xdut.ctrl)"), cases.core_level(table), "fall")


def sample_difference(copied, real, final):
    # largest copied minus real junction current, in % of final, on the
    # samples of both runs from the later turn-on to the earlier end
    start = max(turn_on(copied), turn_on(real))
    stop = min(vector(copied, "time")[-1], vector(real, "time")[-1])
    if stop <= start:
        raise MeasureError(f"the runs share no window after the turn-on at {start:g} s")
    samples = np.union1d(vector(copied, "time"), vector(real, "time"))
    samples = samples[(samples >= start) & (samples <= stop)]
    difference = np.zeros_like(samples)
    for table, sign in ((copied, 1.0), (real, -1.0)):
        difference += sign * np.interp(samples, vector(table, "time"), vector(table, "i(vjunction)"))
    worst = int(np.argmax(np.abs(difference)))
    return float(samples[worst]), float(difference[worst] / final * 100.0)


def compare(copied_folder, real_folder):
    copied, copied_final = load(copied_folder)
    real, real_final = load(real_folder)
    found = {"final_copied_ua": copied_final * 1e6, "final_real_ua": real_final * 1e6}
    copied_figures = edge_figures(copied, copied_final)
    real_figures = edge_figures(real, real_final)
    for name in FIGURES:
        base, unit = name.rsplit("_", 1)
        found[f"{base}_copied_{unit}"] = copied_figures[name]
        found[f"{base}_real_{unit}"] = real_figures[name]
        found[f"{base}_difference_pp"] = copied_figures[name] - real_figures[name]
    found["sample_time_s"], found["sample_difference_pct"] = sample_difference(copied, real, real_final)
    return found


def misses(found):
    # every figure past its agreement, empty when the decks agree
    missed = []
    for name in FIGURES:
        base = name.rsplit("_", 1)[0]
        difference = found[f"{base}_difference_pp"]
        if abs(difference) > FIGURE_AGREEMENT_PP:
            missed.append(f"{name}: copied {found[f'{base}_copied_pct']:.3f} %, "
                          f"real {found[f'{base}_real_pct']:.3f} %, {difference:+.3f} pp")
    if abs(found["sample_difference_pct"]) > SAMPLE_AGREEMENT_PCT:
        missed.append(f"junction current at {found['sample_time_s'] * 1e9:.3f} ns: "
                      f"copied minus real {found['sample_difference_pct']:+.3f} % of final")
    return missed
