# ==========================================================================
# test_rz_figures.py : rz_pixel bench figures on synthetic waveforms
# ==========================================================================

import math
import re

import numpy as np
import pytest

from scout_pixel import benches
from scout_pixel.figures import __main__ as figures_main
from scout_pixel.figures import settle as led_settle
from scout_pixel.figures.rz_pixel import dc, powerup, rz, settle, supply
from scout_pixel.waves import MeasureError, read_table

NS      = 1e-9
VCORE   = 1.8
LEVEL   = VCORE / 2
EDGE    = 50e-12
DELAY   = 0.4 * NS
T0      = benches.RZ_T0 * NS
SYMBOL  = benches.RZ_SYMBOL * NS
FINAL_A = 400e-6
FINAL_B = 380e-6
FINALS  = {"a": FINAL_A, "b": FINAL_B}


# --------------------------------------------------------------------------
# Synthetic waveforms
# --------------------------------------------------------------------------

def logic(start, changes, stop):
    # from level start, each change a 50 ps ramp centred on its time
    times, levels = [0.0], [start]
    for at, level in changes:
        times += [at - EDGE / 2, at + EDGE / 2]
        levels += [levels[-1], level]
    return np.array(times + [stop]), np.array(levels + [levels[-1]])


def sample(columns):
    # every column on the union of all breakpoints, so each stays exactly piecewise linear
    time = np.unique(np.round(np.concatenate([points[0] for points in columns.values()]), 18))
    table = {"time": time} | {name: np.interp(time, *points) for name, points in columns.items()}
    table["v(vcore)"] = np.full_like(time, VCORE)
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_log(folder, **figures):
    lines = [f"{name} = {value:.9g}" for name, value in figures.items()]
    (folder / "run.log").write_text("Circuit: bench\n" + "\n".join(lines) + "\n")


def final_figures(case=None):
    infix = f"{case}_" if case else ""
    return {f"ifinal_{infix}{subpixel}_ua": current * 1e6 for subpixel, current in FINALS.items()}


# --------------------------------------------------------------------------
# Return-to-zero sequence
# --------------------------------------------------------------------------

def carrier_final(k):
    return FINAL_A if k % 2 else FINAL_B


def with_mean(levels, k, percent):
    # the mid value that puts symbol k's mean percent off its final
    start = levels[k - 1][1]
    end = levels[k][1]
    target = carrier_final(k) * (1 + percent / 100)
    levels[k] = ((4 * target - start - end) / 2, end)
    return levels


def flat_levels(data=rz.DATA, changes=None):
    # (mid, end) of the summed current in each window: ends at final when ON
    # and zero when OFF, every ON mean at final
    levels = [(0.0, carrier_final(k) if bit == "1" else 0.0) for k, bit in enumerate(data)]
    for k, bit in enumerate(data):
        if bit == "1":
            levels = with_mean(levels, k, 0.0)
    for k, level in (changes or {}).items():
        levels[k] = level
    return levels


def rz_table(levels, data=rz.DATA, delay=DELAY, symbol=SYMBOL, phase=0, force_edges=None):
    # FORCE_A high in even symbols, from three symbols before T0; ON symbols
    # drop their carrier's CTRL after the delay
    count = len(data)
    stop = T0 + (count + 1) * symbol + 1 * NS
    edge = [T0 + k * symbol for k in range(-3, count + 1)]
    force_edges = len(edge) if force_edges is None else force_edges
    force = logic(VCORE if phase == 0 else 0.0,
                  [(at, VCORE if (k + phase) % 2 == 0 else 0.0)
                   for k, at in zip(range(-3, count + 1), edge[:force_edges])], stop)
    ctrl = {"a": [], "b": []}
    for k, bit in enumerate(data):
        if bit == "1":
            ctrl["b" if k % 2 == 0 else "a"] += [(edge[k + 3] + delay, 0.0), (edge[k + 4] + delay, VCORE)]

    # summed current through start, mid and end of every window
    starts = [edge[k + 3] + delay for k in range(count)]
    times, values = [0.0, starts[0]], [0.0, 0.0]
    for start, (mid, end) in zip(starts, levels):
        times += [start + symbol / 2, start + symbol]
        values += [mid, end]
    table = sample({"v(force_a)": force,
                    "v(xdut.ctrl_a)": logic(VCORE, ctrl["a"], stop),
                    "v(xdut.ctrl_b)": logic(VCORE, ctrl["b"], stop),
                    "total": (np.array(times + [stop]), np.array(values + [values[-1]]))})

    # each sample's current on the carrier of its window
    total = table.pop("total")
    odd = np.floor((table["time"] - starts[0]) / symbol) % 2 == 1
    table["i(vjunction_a)"] = np.where(odd, total, 0.0)
    table["i(vjunction_b)"] = np.where(odd, 0.0, total)
    return table


def test_rz_against_hand_figures():
    # A (odd k) 400 uA, B (even k) 380 uA; window k starts at the end of k-1
    # ON ends:  k1 4/400 = 1 %, k2 3.8/380 = 1 %, k4 19/380 = 5 %, k5 12/400 = 3 %,
    #           k6 7.6/380 = 2 %, k9 16/400 = 4 %                       on_err 5 %
    # OFF ends: k0 3.8/380 = 1 %, k3 8/400 = 2 %, k7 12/400 = 3 %, k8 3.8/380 = 1 %,
    #           k10 15.2/380 = 4 %                                      off_residue 4 %
    # means (start + 2 mid + end) / 4, step symbols after an OFF one:
    #   k1 (3.8 + 600 + 396) / 4 = 249.95, -37.5125 %
    #   k4 (8 + 500 + 361) / 4 = 217.25, -162.75 / 380 = -42.8289 %    step -42.8289 %
    #   k9 (3.8 + 560 + 384) / 4 = 236.95, -40.7625 %
    # hold symbols after an ON one:
    #   k2 (396 + 840 + 376.2) / 4 = 403.05, 23.05 / 380 = +6.0658 %    hold +6.0658 %
    #   k5 (361 + 820 + 388) / 4 = 392.25, -1.9375 %
    #   k6 (388 + 770 + 372.4) / 4 = 382.6, 2.6 / 380 = +0.6842 %
    levels = np.array([(3.0, 3.8), (300.0, 396.0), (420.0, 376.2), (30.0, 8.0),
                       (250.0, 361.0), (410.0, 388.0), (385.0, 372.4), (40.0, 12.0),
                       (5.0, 3.8), (280.0, 384.0), (60.0, 15.2)]) * 1e-6
    found = rz.measure(rz_table(levels), FINALS)
    assert found["on_err_pct"] == pytest.approx(5.0, rel=1e-6)
    assert found["off_residue_pct"] == pytest.approx(4.0, rel=1e-6)
    assert found["step_err_pct"] == pytest.approx(-162.75 / 380 * 100, rel=1e-6)
    assert found["hold_err_pct"] == pytest.approx(23.05 / 380 * 100, rel=1e-6)


@pytest.mark.parametrize("end, inside", [(0.8999, False), (1.1001, False), (0.9001, True), (1.0999, True)])
@pytest.mark.parametrize("k", [1, 9])
def test_rz_on_error_at_the_limit(k, end, inside):
    levels = flat_levels(changes={k: (carrier_final(k), end * carrier_final(k))})
    found = rz.measure(rz_table(levels), FINALS)
    assert found["on_err_pct"] == pytest.approx(9.99 if inside else 10.01, rel=1e-6)


@pytest.mark.parametrize("residue, inside", [(0.1001, False), (0.0999, True)])
@pytest.mark.parametrize("k", [0, 10])
def test_rz_off_residue_at_the_limit(k, residue, inside):
    levels = flat_levels(changes={k: (0.0, residue * carrier_final(k))})
    found = rz.measure(rz_table(levels), FINALS)
    assert found["off_residue_pct"] == pytest.approx(9.99 if inside else 10.01, rel=1e-6)


@pytest.mark.parametrize("first, last", [(0.95, 0.92), (0.92, 0.95)])
def test_rz_worst_symbol_in_both_orders(first, last):
    levels = flat_levels(changes={1: (FINAL_A, first * FINAL_A), 9: (FINAL_A, last * FINAL_A),
                                  0: (0.0, (1 - first) * FINAL_B), 10: (0.0, (1 - last) * FINAL_B)})
    found = rz.measure(rz_table(levels), FINALS)
    assert found["on_err_pct"] == pytest.approx(8.0, rel=1e-6)
    assert found["off_residue_pct"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("first, last, expected", [
    (5.0, -7.0, -7.0), (-7.0, 5.0, -7.0), (7.0, -5.0, 7.0), (-5.0, 7.0, 7.0)])
def test_rz_signed_step_and_hold_in_both_orders(first, last, expected):
    levels = flat_levels()
    for k, percent in ((1, first), (9, last), (2, first), (6, last)):
        levels = with_mean(levels, k, percent)
    found = rz.measure(rz_table(levels), FINALS)
    assert found["step_err_pct"] == pytest.approx(expected, rel=1e-6)
    assert found["hold_err_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("symbol", [2.49 * NS, 3.51 * NS])
def test_rz_edges_off_the_grid_fail(symbol):
    with pytest.raises(MeasureError, match="off the 3 ns grid"):
        rz.measure(rz_table(flat_levels(), symbol=symbol), FINALS)


def test_rz_edges_near_the_grid_pass():
    rz.measure(rz_table(flat_levels(), symbol=3.49 * NS), FINALS)


def test_rz_missing_edge_fails():
    with pytest.raises(MeasureError, match="no rise|no fall"):
        rz.measure(rz_table(flat_levels(), force_edges=12), FINALS)


def test_rz_force_in_the_wrong_phase_fails():
    with pytest.raises(MeasureError, match="over half a symbol"):
        rz.measure(rz_table(flat_levels(), phase=1), FINALS)


@pytest.mark.parametrize("delay", [-0.05 * NS, 1.001 * NS, 1.5 * NS])
def test_rz_delay_outside_a_nanosecond_fails(delay):
    # CTRL falling before its edge leaves the last ON symbol without a fall
    with pytest.raises(MeasureError, match="logic delay|no fall"):
        rz.measure(rz_table(flat_levels(), delay=delay), FINALS)


@pytest.mark.parametrize("delay", [0.01 * NS, 0.99 * NS])
def test_rz_delay_inside_a_nanosecond_passes(delay):
    found = rz.measure(rz_table(flat_levels(), delay=delay), FINALS)
    assert found["on_err_pct"] == pytest.approx(0.0, abs=1e-9)


def write_rz(folder, alone=None, edge=None):
    write_table(folder / "rz_alone.txt", rz_table(alone or flat_levels()))
    write_table(folder / "rz_edge.txt", rz_table(edge or flat_levels()))
    write_log(folder, **final_figures("alone"), **final_figures("edge"))


@pytest.mark.parametrize("worse", ["alone", "edge"])
def test_rz_worse_case_in_both_orders(tmp_path, worse):
    bad = flat_levels(changes={4: (FINAL_B, 0.93 * FINAL_B)})
    write_rz(tmp_path, **{worse: bad})
    found = rz.figures(tmp_path)
    assert found["on_err_pct"] == pytest.approx(7.0, rel=1e-6)
    assert found[f"on_err_{worse}_pct"] == found["on_err_pct"]
    other = "edge" if worse == "alone" else "alone"
    assert found[f"on_err_{other}_pct"] == pytest.approx(0.0, abs=1e-9)


# --------------------------------------------------------------------------
# settle
# --------------------------------------------------------------------------

def settle_swaps(lead=benches.RZ_SETTLE_LEAD, off=benches.RZ_SETTLE_OFF,
                 hold=benches.RZ_SETTLE_HOLD, gap=benches.RZ_SETTLE_GAP):
    # FORCE_A edges in s, A ON first
    return [at * NS for at in np.cumsum([lead, off, hold, gap, off])]


def turn_on(tau=1 * NS):
    return lambda offset, final: final * (1 - np.exp(-offset / tau))


def overshoot(top):
    # final * (1 + top) for 0.1 ns after the crossing, then a decay with tau = 1 ns
    return lambda offset, final: final * (1 + top * np.exp(-np.maximum(offset - 0.1 * NS, 0.0) / NS))


def settle_table(shapes=None, peaks=None, delay=DELAY):
    # CTRL follows FORCE_A by the delay; current and node A of each subpixel
    # also move outside its window, where they must be ignored
    stop = benches.RZ_SETTLE_STOP * NS
    swaps = settle_swaps()
    force = [(at + delay, VCORE if index % 2 == 0 else 0.0) for index, at in enumerate(swaps)]
    columns = {"v(xdut.ctrl_a)": logic(0.0, force, stop),
               "v(xdut.ctrl_b)": logic(VCORE, [(at, VCORE - level) for at, level in force], stop),
               "v(vdda)": (np.array([0.0, stop]), np.array([3.3, 3.3]))}
    windows = {"a": (swaps[1] + delay, swaps[2] + delay), "b": (swaps[4] + delay, stop)}
    for subpixel, (start, end) in windows.items():
        final = FINALS[subpixel]
        shape = (shapes or {}).get(subpixel, turn_on())
        peak = (peaks or {}).get(subpixel, 2.8)
        offsets = np.concatenate((np.arange(0, 4 * NS, 10e-12), np.arange(4 * NS, end - start, 200e-12),
                                  [led_settle.SETTLE_DELAY, end - start]))
        offsets = np.unique(offsets)
        current = [(0.0, final), (start - 0.5 * NS, final), (start - 0.2 * NS, 0.0)]
        current += list(zip(start + offsets, shape(offsets, final)))
        node = [(0.0, 2.8), (start, 2.8), (start + 0.2 * NS, peak), (start + 1 * NS, 2.8)]
        if subpixel == "a":
            # twice final and 3.25 V in A's last ON period
            current += [(end + 0.3 * NS, 0.0), (swaps[3] + 0.5 * NS, 0.0), (swaps[3] + 1 * NS, 2 * final),
                        (swaps[4] - 0.2 * NS, 2 * final), (swaps[4] + 0.3 * NS, 0.0), (stop, 0.0)]
            node += [(swaps[3] + 0.5 * NS, 2.8), (swaps[3] + 1 * NS, 3.25), (swaps[3] + 1.5 * NS, 2.8)]
        node += [(stop, 2.8)]
        columns[f"i(vjunction_{subpixel})"] = tuple(np.array(values) for values in zip(*current))
        columns[f"v(xdut.a_{subpixel})"] = tuple(np.array(values) for values in zip(*node))
    return sample(columns)


def settle_subpixel(table, subpixel):
    return [table[name.format(subpixel)] for name in settle.VECTORS]


@pytest.mark.parametrize("subpixel", ["a", "b"])
def test_settle_exponential_against_hand_figure(subpixel):
    # tau = 1 ns from the CTRL crossing: exp(-3) = 4.979 % at 3 ns; the
    # twice-final current and 3.25 V node A outside the window are ignored
    found = settle.measure(*settle_subpixel(settle_table(), subpixel), LEVEL, FINALS[subpixel])
    assert found["err_3ns_pct"] == pytest.approx(100 * math.exp(-3), rel=1e-6)
    assert found["overshoot_pct"] == 0.0
    assert found["node_a_peak_v"] == pytest.approx(2.8)
    assert found["node_a_margin_mv"] == pytest.approx(500.0)


@pytest.mark.parametrize("left, inside", [(0.1001, False), (0.0999, True)])
@pytest.mark.parametrize("subpixel", ["a", "b"])
def test_settle_error_at_the_limit(subpixel, left, inside):
    # tau of 3 ns / ln(1 / left) leaves exactly left of the step at 3 ns
    table = settle_table({subpixel: turn_on(tau=3 * NS / math.log(1 / left))})
    found = settle.measure(*settle_subpixel(table, subpixel), LEVEL, FINALS[subpixel])
    assert found["err_3ns_pct"] == pytest.approx(9.99 if inside else 10.01, rel=1e-6)


@pytest.mark.parametrize("top, inside", [(0.1001, False), (0.0999, True)])
@pytest.mark.parametrize("subpixel", ["a", "b"])
def test_settle_overshoot_at_the_limit(subpixel, top, inside):
    table = settle_table({subpixel: overshoot(top)})
    found = settle.measure(*settle_subpixel(table, subpixel), LEVEL, FINALS[subpixel])
    assert found["overshoot_pct"] == pytest.approx(9.99 if inside else 10.01, rel=1e-6)
    assert found["err_3ns_pct"] == pytest.approx(100 * top * math.exp(-2.9), rel=1e-6)


def write_settle(folder, shapes=None, peaks=None):
    for case in ("alone", "edge"):
        write_table(folder / f"settle_{case}.txt",
                    settle_table((shapes or {}).get(case), (peaks or {}).get(case)))
    write_log(folder, **final_figures("alone"), **final_figures("edge"))


@pytest.mark.parametrize("case", ["alone", "edge"])
@pytest.mark.parametrize("subpixel", ["a", "b"])
def test_settle_worst_over_cases_and_subpixels(tmp_path, case, subpixel):
    # tau = 1.5 ns at one place: exp(-2) = 13.53 %, node A at 3.2 V
    write_settle(tmp_path, {case: {subpixel: turn_on(tau=1.5 * NS)}}, {case: {subpixel: 3.2}})
    found = settle.figures(tmp_path)
    assert found["err_3ns_pct"] == pytest.approx(100 * math.exp(-2), rel=1e-6)
    assert found[f"err_3ns_{case}_{subpixel}_pct"] == found["err_3ns_pct"]
    assert found["node_a_peak_v"] == pytest.approx(3.2)
    assert found["node_a_margin_mv"] == pytest.approx(100.0)
    assert found[f"node_a_margin_{case}_{subpixel}_mv"] == found["node_a_margin_mv"]
    others = [name for name in found if name.startswith("err_3ns_") and name != "err_3ns_pct"
              and name != f"err_3ns_{case}_{subpixel}_pct"]
    assert len(others) == 3
    assert all(found[name] == pytest.approx(100 * math.exp(-3), rel=1e-6) for name in others)


@pytest.mark.parametrize("case", ["alone", "edge"])
@pytest.mark.parametrize("subpixel", ["a", "b"])
def test_settle_largest_overshoot_over_cases_and_subpixels(tmp_path, case, subpixel):
    write_settle(tmp_path, {case: {subpixel: overshoot(0.05)}})
    found = settle.figures(tmp_path)
    assert found["overshoot_pct"] == pytest.approx(5.0, rel=1e-6)
    assert found[f"overshoot_{case}_{subpixel}_pct"] == found["overshoot_pct"]
    assert sum(value == 0.0 for name, value in found.items() if name.startswith("overshoot_")) == 3


@pytest.mark.parametrize("swaps, count", [
    ([10, 15, 30, 42], 0),        # OFF for 5 ns
    ([10, 11.5, 26.5, 38], 0),    # OFF for 1.5 ns
    ([10, 13, 26.5, 38], 0),      # held 13.5 ns
    ([10, 13, 28, 31, 46], 2),    # two held windows
])
def test_settle_needs_exactly_one_window(swaps, count):
    stop = benches.RZ_SETTLE_STOP * NS
    ctrl = logic(0.0, [(at * NS, VCORE if index % 2 == 0 else 0.0) for index, at in enumerate(swaps)], stop)
    time = np.unique(np.concatenate((ctrl[0], np.linspace(0, stop, 59))))
    with pytest.raises(MeasureError, match=f"CTRL has {count} ON periods"):
        settle.window(time, np.interp(time, *ctrl), LEVEL)


# --------------------------------------------------------------------------
# supply
# --------------------------------------------------------------------------

RAILS = {"v(vsource)": 2.2, "v(vcasc)": 1.5, "v(vboost)": 2.9, "v(vdda)": 3.3}


def supply_table(levels):
    table = rz_table(levels, data=supply.DATA)
    for name, value in RAILS.items():
        table[name] = np.full_like(table["time"], value)
    return table


def write_supply(folder, shifts=None, rails=None):
    # shifts: ON symbol -> % of its final moved in the aggressed run
    reference = flat_levels(supply.DATA)
    aggressed = list(reference)
    for k, percent in (shifts or {}).items():
        mid, end = aggressed[k]
        aggressed[k] = (mid + 2 * percent / 100 * carrier_final(k), end)
    write_table(folder / "supply_ref.txt", supply_table(reference))
    table = supply_table(aggressed)
    for name, change in (rails or {}).items():
        table[name] = table[name] + change(table["time"])
    write_table(folder / "supply_agg.txt", table)
    write_log(folder, **final_figures())


def test_supply_pattern_repeats():
    assert supply.DATA == benches.RZ_PATTERN * benches.RZ_REPEATS + "0"
    assert supply.DATA[41] == "1" and supply.DATA[42] == "1"


@pytest.mark.parametrize("shift, inside", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_supply_shift_at_the_limit(tmp_path, shift, inside):
    # a mid moved by 2 s of final moves the window mean by s of final
    write_supply(tmp_path, {41: shift})
    found = supply.figures(tmp_path)
    assert found["ion_shift_pct"] == pytest.approx(abs(shift), rel=1e-6)
    assert found["ion_shift_signed_pct"] == pytest.approx(shift, rel=1e-6)
    assert found["ion_shift_a_pct"] == pytest.approx(abs(shift), rel=1e-6)
    assert found["ion_shift_b_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, last", [(1.5, -2.5), (-2.5, 1.5)])
def test_supply_largest_shift_in_both_orders(tmp_path, first, last):
    write_supply(tmp_path, {2: first, 89: last})
    found = supply.figures(tmp_path)
    assert found["ion_shift_pct"] == pytest.approx(2.5, rel=1e-6)
    assert found["ion_shift_signed_pct"] == pytest.approx(-2.5, rel=1e-6)
    assert found["ion_shift_b_pct"] == pytest.approx(abs(first), rel=1e-6)
    assert found["ion_shift_a_pct"] == pytest.approx(abs(last), rel=1e-6)


def test_supply_rails_after_t0(tmp_path):
    # a dip before T0 is ignored, one after it is read
    dips = {"v(vsource)": lambda time: np.where(time < T0 - 2 * NS, -1.0, 0.0)
            - 0.1 * np.exp(-((time - 100 * NS) / (20 * NS)) ** 2),
            "v(vboost)": lambda time: 0.05 * np.exp(-((time - 200 * NS) / (20 * NS)) ** 2)}
    write_supply(tmp_path, rails=dips)
    found = supply.figures(tmp_path)
    assert found["vsource_min_v"] == pytest.approx(2.1, abs=1e-3)
    assert found["vsource_max_v"] == pytest.approx(2.2, abs=1e-6)
    assert found["vboost_max_v"] == pytest.approx(2.95, abs=1e-3)
    assert found["vcasc_min_v"] == found["vcasc_max_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("run", ["ref", "agg"])
def test_supply_grid_off_in_either_run_fails(tmp_path, run):
    write_supply(tmp_path)
    table = rz_table(flat_levels(supply.DATA), data=supply.DATA, symbol=3.6 * NS)
    write_table(tmp_path / f"supply_{run}.txt", table | {name: np.full_like(table["time"], value)
                                                         for name, value in RAILS.items()})
    with pytest.raises(MeasureError, match=f"supply_{run}: FORCE_A edges are off"):
        supply.figures(tmp_path)


# --------------------------------------------------------------------------
# dc
# --------------------------------------------------------------------------

def dc_log(folder, ion=None, ioff=None):
    figures = {f"{kind}_{pixel}_ua": 384.0 for kind in ("ion", "nominal") for pixel in dc.PIXELS}
    figures |= {f"ioff_{off}_na": 50.0 for off in dc.OFFS}
    figures |= ion or {}
    figures |= ioff or {}
    write_log(folder, **figures)


@pytest.mark.parametrize("pixel", dc.PIXELS)
@pytest.mark.parametrize("value, other, inside", [
    (345.5, 346.0, False), (345.7, 346.0, True), (422.5, 422.0, False), (422.3, 422.0, True)])
def test_dc_least_margin_chosen_and_reported(tmp_path, pixel, value, other, inside):
    # the other three share one nominal with more margin, their samples sit mid-range
    ion = {f"nominal_{name}_ua": other for name in dc.PIXELS} | {f"nominal_{pixel}_ua": value}
    ion |= {f"ion_{name}_ua": 384.0 + index for index, name in enumerate(dc.PIXELS)}
    ion[f"ion_{pixel}_ua"] = value
    dc_log(tmp_path, ion=ion)
    found = dc.figures(tmp_path)
    assert found["ion_ua"] == value
    assert (345.6 <= found["ion_ua"] <= 422.4) == inside
    assert found[f"nominal_{pixel}_ua"] == value


def test_dc_choice_follows_nominal_not_sample(tmp_path):
    # b_far's sample is nearer a limit, but a_near's nominal is
    dc_log(tmp_path, ion={"nominal_a_near_ua": 350.0, "ion_a_near_ua": 380.0, "ion_b_far_ua": 346.0})
    assert dc.figures(tmp_path)["ion_ua"] == 380.0


@pytest.mark.parametrize("off", dc.OFFS)
@pytest.mark.parametrize("value, inside", [(200.01, False), (199.99, True)])
def test_dc_largest_off_current(tmp_path, off, value, inside):
    ioff = {f"ioff_{name}_na": 150.0 + index for index, name in enumerate(dc.OFFS)}
    ioff[f"ioff_{off}_na"] = value
    dc_log(tmp_path, ioff=ioff)
    found = dc.figures(tmp_path)
    assert found["ioff_na"] == value
    assert (found["ioff_na"] <= 200) == inside


# --------------------------------------------------------------------------
# powerup
# --------------------------------------------------------------------------

def powerup_table(time, current_a, current_b):
    vdda = np.interp(time, [0, 10e-9, 110e-9], [0, 0, 3.3])
    core = np.interp(time, [0, 140e-9, 240e-9], [0, 0, VCORE])
    en = np.where(time >= 260e-9, core, 0.0)
    row = np.where((time > 300e-9) & (time < 330e-9), 0.0, core)
    return {"time": time, "i(vjunction_a)": current_a, "i(vjunction_b)": current_b,
            "v(vdda)": vdda, "v(vcore)": core, "v(en)": en, "v(row)": row}


def lit(dark, on=0.0):
    # dark level, and on while A carries the ON period, 1 ns after ROW
    return lambda time: np.where((time > 301e-9) & (time < 331e-9), on, dark)


def write_powerup(folder, order_a=(lit(150e-9, 380e-6), lit(120e-9)),
                  order_b=(lit(120e-9, 380e-6), lit(150e-9)), sweep=(50e-9, 40e-9)):
    time = np.arange(0, 400e-9, 0.5e-9)
    for order, (current_a, current_b) in (("order_a", order_a), ("order_b", order_b)):
        write_table(folder / f"powerup_{order}.txt", powerup_table(time, current_a(time), current_b(time)))
    volts = np.arange(0, 3.31, 0.05)
    for name in ("dc_core_off", "dc_core_on"):
        write_table(folder / f"powerup_{name}.txt",
                    {"v-sweep": volts, "i(vjunction_a)": np.full_like(volts, sweep[0]),
                     "i(vjunction_b)": np.full_like(volts, sweep[1]),
                     "v(vsource)": volts, "v(vcasc)": volts})


def test_powerup_on_current_is_not_dark(tmp_path):
    write_powerup(tmp_path)
    found = powerup.figures(tmp_path)
    assert found["junction_max_na"] == pytest.approx(150.0)
    assert found["released_ua"] == pytest.approx(380.0)


@pytest.mark.parametrize("larger", ["a", "b"])
@pytest.mark.parametrize("order", ["order_a", "order_b"])
@pytest.mark.parametrize("value, inside", [(200.01e-9, False), (199.99e-9, True)])
def test_powerup_larger_anode_in_either_order(tmp_path, larger, order, value, inside):
    pair = (lit(value, 380e-6), lit(120e-9)) if larger == "a" else (lit(120e-9, 380e-6), lit(value))
    write_powerup(tmp_path, **{order: pair})
    found = powerup.figures(tmp_path)
    assert found[f"junction_{order}_na"] == pytest.approx(value * 1e9)
    assert found["junction_max_na"] == pytest.approx(value * 1e9)
    assert (found["junction_max_na"] <= 200) == inside


@pytest.mark.parametrize("sweep", [(200.01e-9, 40e-9), (40e-9, 200.01e-9)])
def test_powerup_larger_anode_in_a_sweep(tmp_path, sweep):
    write_powerup(tmp_path, sweep=sweep)
    assert powerup.figures(tmp_path)["junction_max_na"] == pytest.approx(200.01)


@pytest.mark.parametrize("first, second", [(380e-6, 370e-6), (370e-6, 380e-6)])
def test_powerup_smaller_release_in_both_orders(tmp_path, first, second):
    # B carries no ON current, so a release read on B would be zero
    write_powerup(tmp_path, (lit(150e-9, first), lit(120e-9)), (lit(120e-9, second), lit(150e-9)))
    found = powerup.figures(tmp_path)
    assert found["released_ua"] == pytest.approx(370.0)
    assert found["released_order_a_ua"] == pytest.approx(first * 1e6)


# --------------------------------------------------------------------------
# Missing or garbled run output
# --------------------------------------------------------------------------

def write_dc(folder):
    dc_log(folder)


WRITERS = {"dc": write_dc, "settle": write_settle, "rz": write_rz,
           "supply": write_supply, "powerup": write_powerup}

SETTLE_VECTORS = ["time", "i(vjunction_a)", "i(vjunction_b)", "v(xdut.ctrl_a)", "v(xdut.ctrl_b)",
                  "v(xdut.a_a)", "v(xdut.a_b)", "v(vdda)", "v(vcore)"]
RZ_VECTORS     = ["time", "i(vjunction_a)", "i(vjunction_b)", "v(force_a)", "v(xdut.ctrl_a)",
                  "v(xdut.ctrl_b)", "v(vcore)"]
ORDER_VECTORS  = ["time", "i(vjunction_a)", "i(vjunction_b)", "v(vdda)", "v(vcore)", "v(en)", "v(row)"]

FILES = {
    "dc":      {"run.log": []},
    "settle":  {"run.log": [], "settle_alone.txt": SETTLE_VECTORS, "settle_edge.txt": SETTLE_VECTORS},
    "rz":      {"run.log": [], "rz_alone.txt": RZ_VECTORS, "rz_edge.txt": RZ_VECTORS},
    "supply":  {"run.log": [],
                "supply_ref.txt": RZ_VECTORS,
                "supply_agg.txt": RZ_VECTORS + ["v(vsource)", "v(vcasc)", "v(vboost)"]},
    "powerup": {"powerup_dc_core_off.txt": ["i(vjunction_a)", "i(vjunction_b)"],
                "powerup_dc_core_on.txt": ["i(vjunction_a)", "i(vjunction_b)"],
                "powerup_order_a.txt": ORDER_VECTORS, "powerup_order_b.txt": ORDER_VECTORS},
}

LOG_LINES = {
    "dc":     dc.INPUTS,
    "settle": tuple(final_figures("alone")) + tuple(final_figures("edge")),
    "rz":     tuple(final_figures("alone")) + tuple(final_figures("edge")),
    "supply": tuple(final_figures()),
}

MODULES = {"dc": dc, "settle": settle, "rz": rz, "supply": supply, "powerup": powerup}


def fails(folder, bench, message, capsys):
    with pytest.raises(MeasureError, match=message):
        MODULES[bench].figures(folder)
    assert figures_main.main([f"rz_pixel.{bench}", str(folder)]) == 1
    assert f"figures: rz_pixel.{bench}:" in capsys.readouterr().err


@pytest.mark.parametrize("bench", WRITERS)
def test_complete_folder_prints_figures(tmp_path, bench, capsys):
    WRITERS[bench](tmp_path)
    assert figures_main.main([f"rz_pixel.{bench}", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert next(iter(MODULES[bench].figures(tmp_path))) in printed


@pytest.mark.parametrize("bench, name", [(bench, name) for bench in FILES for name in FILES[bench]])
def test_missing_file_fails(tmp_path, bench, name, capsys):
    WRITERS[bench](tmp_path)
    (tmp_path / name).unlink()
    fails(tmp_path, bench, "no log|no waveform", capsys)


@pytest.mark.parametrize("bench, name, vector", [
    (bench, name, vector) for bench in FILES for name, vectors in FILES[bench].items() for vector in vectors])
def test_missing_vector_fails(tmp_path, bench, name, vector, capsys):
    WRITERS[bench](tmp_path)
    path = tmp_path / name
    header, rest = path.read_text().split("\n", 1)
    names = header.split()
    names[names.index(vector)] = "v(elsewhere)"
    path.write_text(" ".join(names) + "\n" + rest)
    fails(tmp_path, bench, re.escape(f"vector {vector} is missing"), capsys)


@pytest.mark.parametrize("bench, line", [(bench, line) for bench in LOG_LINES for line in LOG_LINES[bench]])
def test_missing_log_line_fails(tmp_path, bench, line, capsys):
    WRITERS[bench](tmp_path)
    path = tmp_path / "run.log"
    path.write_text("\n".join(text for text in path.read_text().splitlines() if not text.startswith(line)))
    fails(tmp_path, bench, line, capsys)


@pytest.mark.parametrize("bench, name", [(bench, name) for bench in FILES for name in FILES[bench]])
def test_garbled_row_fails(tmp_path, bench, name, capsys):
    # a log number with two points, or a waveform row one field short
    WRITERS[bench](tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if name == "run.log":
        lines[-1] = lines[-1].replace(".", "..", 1) if "." in lines[-1] else lines[-1] + ".0.0"
        message = lines[-1].split()[0]
    else:
        middle = len(lines) // 2
        lines[middle] = lines[middle].rsplit(" ", 1)[0]
        message = "columns"
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, bench, message, capsys)


def test_nonpositive_final_fails(tmp_path, capsys):
    write_rz(tmp_path)
    path = tmp_path / "run.log"
    path.write_text(path.read_text().replace("ifinal_edge_b_ua = 380", "ifinal_edge_b_ua = -380"))
    fails(tmp_path, "rz", "ifinal_edge_b_ua is not positive", capsys)


def test_cell_package_is_no_bench(tmp_path, capsys):
    assert figures_main.main(["rz_pixel", str(tmp_path)]) == 2
    assert "no bench named rz_pixel" in capsys.readouterr().err


def test_rz_carrier_that_never_turns_on_reads_full_error():
    # symbol 5 is ON in the data, but its carrier's CTRL stays high and its
    # current stays at zero, as with both subpixels wired to FORCE_B
    dead = rz.DATA[:5] + "0" + rz.DATA[6:]
    found = rz.measure(rz_table(flat_levels(dead), data=dead), FINALS)
    assert found["on_err_pct"] == pytest.approx(100.0, abs=1e-6)


def test_rz_no_carrier_turning_on_fails():
    off = "0" * len(rz.DATA)
    with pytest.raises(MeasureError, match="no fall"):
        rz.measure(rz_table(flat_levels(off), data=off), FINALS)
