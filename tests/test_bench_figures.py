# ==========================================================================
# test_bench_figures.py : settle, alternate, isi and powerup figures
# ==========================================================================

import math

import numpy as np
import pytest

from scout_pixel import waves
from scout_pixel.figures import __main__ as figures_main
from scout_pixel.figures import alternate, cases, isi, powerup, settle

VCORE = 1.8
LEVEL = VCORE / 2
FINAL = 400e-6
T0 = 10e-9


# --------------------------------------------------------------------------
# Synthetic waveforms
# --------------------------------------------------------------------------

def grid(stop=25e-9, step=1e-12):
    return np.arange(0.0, stop + step / 2, step)


def ctrl_fall(time, at=T0, edge=100e-12):
    # falls linearly over the edge, so it crosses VCORE/2 at at + edge/2
    return VCORE * np.clip(1.0 - (time - at) / edge, 0.0, 1.0)


def exponential_turn_on(time, start, tau=1e-9):
    return np.where(time < start, 0.0, FINAL * (1.0 - np.exp(-(time - start) / tau)))


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def settle_columns(time, current, node_a=None):
    return {"time": time, "i(vjunction)": current, "v(xdut.ctrl)": ctrl_fall(time),
            "v(xdut.a)": np.full_like(time, 2.8) if node_a is None else node_a,
            "v(vdda)": np.full_like(time, 3.3), "v(vcore)": np.full_like(time, VCORE)}


def write_log(folder, alone=FINAL * 1e6, edge=FINAL * 1e6):
    (folder / "run.log").write_text(f"Circuit: bench\nifinal_alone_ua = {alone}\nifinal_edge_ua = {edge}\n")


# --------------------------------------------------------------------------
# settle
# --------------------------------------------------------------------------

def test_settle_exponential_against_hand_figure():
    # tau = 1 ns from the CTRL crossing: exp(-3) = 4.979 % at 3 ns, no overshoot
    time = grid()
    start = T0 + 50e-12
    found = settle.measure(time, exponential_turn_on(time, start), ctrl_fall(time),
                           np.full_like(time, 2.8), np.full_like(time, 3.3), LEVEL, FINAL)
    assert found["err_3ns_pct"] == pytest.approx(100 * math.exp(-3), rel=1e-3)
    assert found["overshoot_pct"] == 0.0
    assert found["node_a_margin_mv"] == pytest.approx(500.0)


def test_settle_overshoot_and_late_error():
    # up to 1.12 final 1 ns after the crossing, 0.95 final from 3 ns on
    time = grid()
    start = T0 + 50e-12
    points = [start, start + 1e-9, start + 2e-9, start + 3e-9, 25e-9]
    current = np.interp(time, points, [0.0, 1.12 * FINAL, FINAL, 0.95 * FINAL, 0.95 * FINAL])
    node_a = np.interp(time, [0, start + 0.2e-9, 25e-9], [2.8, 3.25, 2.8])
    found = settle.measure(time, current, ctrl_fall(time), node_a,
                           np.full_like(time, 3.3), LEVEL, FINAL)
    assert found["overshoot_pct"] == pytest.approx(12.0, rel=1e-4)
    assert found["err_3ns_pct"] == pytest.approx(5.0, rel=1e-4)
    assert found["node_a_peak_v"] == pytest.approx(3.25, abs=1e-4)
    assert found["node_a_margin_mv"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("name, level", [("err_3ns_pct", 0.8999), ("overshoot_pct", 1.1001)])
def test_settle_just_past_ten_percent(name, level):
    # a flat step held 0.01 % past the 10 % bar from the crossing on
    time = grid()
    start = T0 + 50e-12
    current = np.where(time < start, 0.0, level * FINAL)
    found = settle.measure(time, current, ctrl_fall(time), np.full_like(time, 2.8),
                           np.full_like(time, 3.3), LEVEL, FINAL)
    assert found[name] == pytest.approx(10.01, abs=1e-6)
    assert found[name] > 10.0


def test_settle_ctrl_that_never_falls_fails():
    time = grid()
    with pytest.raises(waves.MeasureError, match="no fall"):
        settle.measure(time, exponential_turn_on(time, T0), np.full_like(time, VCORE),
                       np.full_like(time, 2.8), np.full_like(time, 3.3), LEVEL, FINAL)


def test_settle_run_shorter_than_window_fails():
    time = grid(stop=12e-9)
    with pytest.raises(waves.MeasureError, match="before 3 ns"):
        settle.measure(time, exponential_turn_on(time, T0), ctrl_fall(time),
                       np.full_like(time, 2.8), np.full_like(time, 3.3), LEVEL, FINAL)


def test_settle_figures_from_run_folder(tmp_path):
    time = grid(step=5e-12)
    start = T0 + 50e-12
    write_table(tmp_path / "settle_alone.txt", settle_columns(time, exponential_turn_on(time, start)))
    write_table(tmp_path / "settle_edge.txt", settle_columns(time, exponential_turn_on(time, start, 2e-9)))
    write_log(tmp_path)
    found = settle.figures(tmp_path)
    assert found["err_3ns_alone_pct"] == pytest.approx(100 * math.exp(-3), rel=1e-3)
    assert found["err_3ns_edge_pct"] == pytest.approx(100 * math.exp(-1.5), rel=1e-3)
    assert found["err_3ns_pct"] == found["err_3ns_edge_pct"]


# --------------------------------------------------------------------------
# Worse of the two cases, in both orders
# --------------------------------------------------------------------------

@pytest.mark.parametrize("rule, alone, edge, expected", [
    ("max", 3.0, 40.0, 40.0),
    ("max", 40.0, 3.0, 40.0),
    ("min", 250.0, -50.0, -50.0),
    ("min", -50.0, 250.0, -50.0),
    ("signed", -47.0, -81.0, -81.0),
    ("signed", -81.0, -47.0, -81.0),
    ("signed", 5.0, -4.0, 5.0),
    ("signed", -4.0, 5.0, 5.0),
])
def test_worse_case_in_both_orders(rule, alone, edge, expected):
    found = cases.worse({"alone": {"x_pct": alone}, "edge": {"x_pct": edge}}, {"x_pct": rule})
    assert found["x_pct"] == expected
    assert found["x_alone_pct"] == alone and found["x_edge_pct"] == edge


def test_worse_needs_both_cases():
    with pytest.raises(waves.MeasureError, match="expected the cases"):
        cases.worse({"alone": {"x_pct": 1.0}}, {"x_pct": "max"})


# --------------------------------------------------------------------------
# alternate
# --------------------------------------------------------------------------

def alternating_ctrl(time, start=T0, symbol=3e-9, symbols=8, edge=100e-12):
    ctrl = np.full_like(time, VCORE)
    for index in range(symbols):
        begin = start + index * symbol
        low = (time >= begin) & (time < begin + symbol)
        if index % 2 == 0:
            ctrl[low] = 0.0
    # finite edges so that crossings interpolate
    kernel = int(edge / (time[1] - time[0]))
    return np.convolve(np.pad(ctrl, (kernel, kernel), mode="edge"), np.ones(kernel) / kernel,
                       mode="same")[kernel:-kernel]


def test_alternate_symbol_ends_against_known_values():
    # ON symbols end at 0.97, 0.95, 0.93, 0.91 of final; OFF at 1 % to 4 %
    time = grid(stop=36e-9)
    ctrl = alternating_ctrl(time)
    ends = alternate.symbol_ends(time, ctrl, LEVEL)
    assert ends[0] == pytest.approx(T0 + 3e-9, abs=2e-12)
    assert ends[-1] == pytest.approx(T0 + 24e-9, abs=2e-12)
    values = [0.97, 0.01, 0.95, 0.02, 0.93, 0.03, 0.91, 0.04]
    current = np.interp(time, ends, np.array(values) * FINAL)
    found = alternate.measure(time, current, ctrl, LEVEL, FINAL)
    assert found["on_err_pct"] == pytest.approx(9.0, abs=0.01)
    assert found["off_residue_pct"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("values", [
    [0.8999, 0.01, 0.95, 0.02, 0.97, 0.03, 0.99, 0.1001],   # worst first ON, last OFF
    [0.99, 0.1001, 0.97, 0.03, 0.95, 0.02, 0.8999, 0.01],   # worst last ON, first OFF
])
def test_alternate_just_past_ten_percent_in_both_orders(values):
    time = grid(stop=36e-9)
    ctrl = alternating_ctrl(time)
    ends = alternate.symbol_ends(time, ctrl, LEVEL)
    current = np.interp(time, ends, np.array(values) * FINAL)
    found = alternate.measure(time, current, ctrl, LEVEL, FINAL)
    assert found["on_err_pct"] == pytest.approx(10.01, abs=1e-4) and found["on_err_pct"] > 10
    assert found["off_residue_pct"] == pytest.approx(10.01, abs=1e-4) and found["off_residue_pct"] > 10


def test_alternate_missing_symbols_fail():
    time = grid(stop=36e-9)
    with pytest.raises(waves.MeasureError, match="no fall|no rise"):
        alternate.symbol_ends(time, alternating_ctrl(time, symbols=5), LEVEL)


def test_alternate_run_shorter_than_last_symbol_fails():
    time = grid(stop=33e-9)
    with pytest.raises(waves.MeasureError, match="before the last symbol"):
        alternate.symbol_ends(time, alternating_ctrl(time), LEVEL)


def test_alternate_edges_off_grid_fail():
    time = grid(stop=40e-9)
    with pytest.raises(waves.MeasureError, match="off the"):
        alternate.symbol_ends(time, alternating_ctrl(time, symbol=4e-9), LEVEL)


# --------------------------------------------------------------------------
# isi
# --------------------------------------------------------------------------

def test_isi_step_slower_than_hold():
    # a 1 ns time constant: the step symbol mean is 1 - (1 - e^-3)/3 = 68.3 %
    # of final, so -31.7 %; the hold symbol carries the tail, -1.57 %
    time = grid()
    start = T0 + 50e-12
    found = isi.measure(time, exponential_turn_on(time, start), ctrl_fall(time), LEVEL, FINAL)
    step = -100 * (1 - math.exp(-3)) / 3
    hold = -100 * (math.exp(-3) - math.exp(-6)) / 3
    assert found["step_err_pct"] == pytest.approx(step, rel=1e-3)
    assert found["hold_err_pct"] == pytest.approx(hold, rel=1e-3)
    assert found["step_err_pct"] < found["hold_err_pct"] < 0


def test_isi_overshoot_gives_positive_hold():
    time = grid()
    start = T0 + 50e-12
    current = np.where(time < start, 0.0, np.where(time < start + 3e-9, 0.9 * FINAL, 1.05 * FINAL))
    found = isi.measure(time, current, ctrl_fall(time), LEVEL, FINAL)
    assert found["step_err_pct"] == pytest.approx(-10.0, abs=0.05)
    assert found["hold_err_pct"] == pytest.approx(5.0, abs=0.05)


def test_isi_ctrl_that_never_falls_fails():
    time = grid()
    with pytest.raises(waves.MeasureError, match="no fall"):
        isi.measure(time, np.full_like(time, FINAL), np.zeros_like(time), LEVEL, FINAL)


# --------------------------------------------------------------------------
# powerup
# --------------------------------------------------------------------------

def powerup_columns(time, current, en_high_at, vcore=VCORE):
    vdda = np.interp(time, [0, 10e-9, 110e-9], [0, 0, 3.3])
    core = np.interp(time, [0, 140e-9, 240e-9], [0, 0, vcore])
    en = np.where(time >= en_high_at, core, 0.0)
    row = np.where((time > 300e-9) & (time < 330e-9), 0.0, core)
    return {"time": time, "i(vjunction)": current, "v(vdda)": vdda, "v(vcore)": core,
            "v(en)": en, "v(row)": row}


def powerup_folder(folder, order_a, order_b, sweep=50e-9):
    time = np.arange(0, 400e-9, 0.5e-9)
    write_table(folder / "powerup_order_a.txt", powerup_columns(time, order_a(time), 260e-9))
    write_table(folder / "powerup_order_b.txt", powerup_columns(time, order_b(time), 260e-9))
    volts = np.arange(0, 3.31, 0.05)
    for name in powerup.SWEEPS:
        write_table(folder / f"powerup_{name}.txt",
                    {"v-sweep": volts, "i(vjunction)": np.full_like(volts, sweep),
                     "v(vsource)": volts, "v(vcasc)": volts})


def dark_current(level):
    # level while dark, 380 uA while ON, lagging ROW by 1 ns
    return lambda time: np.where((time > 301e-9) & (time < 331e-9), 380e-6, level)


def test_powerup_ignores_on_current_once_enabled(tmp_path):
    powerup_folder(tmp_path, dark_current(150e-9), dark_current(120e-9))
    found = powerup.figures(tmp_path)
    assert found["junction_max_na"] == pytest.approx(150.0)
    assert found["released_ua"] == pytest.approx(380.0)


@pytest.mark.parametrize("peak_at, counted", [
    (60e-9, True),     # VDDA ramping, EN low
    (200e-9, True),    # VCORE ramping
    (250e-9, True),    # supplies up, EN still low
    (280e-9, False),   # enabled, supplies in range
])
def test_powerup_window(tmp_path, peak_at, counted):
    def spike(time):
        base = dark_current(150e-9)(time)
        return np.where(np.abs(time - peak_at) < 1e-9, 200.01e-9, base)
    powerup_folder(tmp_path, spike, dark_current(120e-9))
    found = powerup.figures(tmp_path)
    assert found["junction_max_na"] == pytest.approx(200.01 if counted else 150.0)


def test_powerup_just_past_limit_in_a_sweep(tmp_path):
    powerup_folder(tmp_path, dark_current(150e-9), dark_current(120e-9), sweep=200.01e-9)
    assert powerup.figures(tmp_path)["junction_max_na"] == pytest.approx(200.01)


def test_powerup_worse_order_in_both_orders(tmp_path):
    powerup_folder(tmp_path, dark_current(190e-9), dark_current(120e-9))
    assert powerup.figures(tmp_path)["junction_max_na"] == pytest.approx(190.0)
    powerup_folder(tmp_path, dark_current(120e-9), dark_current(190e-9))
    assert powerup.figures(tmp_path)["junction_max_na"] == pytest.approx(190.0)


def test_powerup_without_a_release_fails(tmp_path):
    powerup_folder(tmp_path, dark_current(150e-9), dark_current(120e-9))
    table = waves.read_table(tmp_path / "powerup_order_a.txt")
    table["v(row)"] = table["v(vcore)"]
    write_table(tmp_path / "powerup_order_a.txt", table)
    with pytest.raises(waves.MeasureError, match="no fall"):
        powerup.figures(tmp_path)


@pytest.mark.parametrize("name", ["powerup_order_a.txt", "powerup_order_b.txt",
                                  "powerup_dc_core_off.txt", "powerup_dc_core_on.txt"])
def test_powerup_missing_file_fails(tmp_path, name):
    powerup_folder(tmp_path, dark_current(150e-9), dark_current(120e-9))
    (tmp_path / name).unlink()
    with pytest.raises(waves.MeasureError, match="no waveform"):
        powerup.figures(tmp_path)


# --------------------------------------------------------------------------
# Missing or garbled run output
# --------------------------------------------------------------------------

@pytest.fixture()
def settle_folder(tmp_path):
    time = grid(step=10e-12)
    start = T0 + 50e-12
    for case in cases.CASES:
        write_table(tmp_path / f"settle_{case}.txt", settle_columns(time, exponential_turn_on(time, start)))
    write_log(tmp_path)
    return tmp_path


def test_missing_log_fails(settle_folder):
    (settle_folder / "run.log").unlink()
    with pytest.raises(waves.MeasureError, match="no log"):
        settle.figures(settle_folder)


@pytest.mark.parametrize("text, message", [
    ("ifinal_alone_ua = 400\n", "ifinal_edge_ua"),
    ("ifinal_alone_ua = 400\nifinal_edge_ua = 4.0.0\n", "ifinal_edge_ua"),
    ("ifinal_alone_ua = 400\nifinal_edge_ua = nan\n", "not a number"),
    ("ifinal_alone_ua = 400\nifinal_edge_ua = -1\n", "not positive"),
])
def test_garbled_log_fails(settle_folder, text, message):
    (settle_folder / "run.log").write_text(text)
    with pytest.raises(waves.MeasureError, match=message):
        settle.figures(settle_folder)


def test_missing_waveform_fails(settle_folder):
    (settle_folder / "settle_edge.txt").unlink()
    with pytest.raises(waves.MeasureError, match="no waveform"):
        settle.figures(settle_folder)


def test_truncated_waveform_fails(settle_folder):
    path = settle_folder / "settle_alone.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(waves.MeasureError, match="columns"):
        settle.figures(settle_folder)


def test_waveform_without_probe_fails(settle_folder):
    path = settle_folder / "settle_alone.txt"
    path.write_text(path.read_text().replace("v(xdut.ctrl)", "v(ctrl)", 1))
    with pytest.raises(waves.MeasureError, match="v.xdut.ctrl. is missing"):
        settle.figures(settle_folder)


def test_unsteady_vcore_fails(settle_folder):
    path = settle_folder / "settle_alone.txt"
    table = waves.read_table(path)
    table["v(vcore)"] = np.linspace(0, VCORE, len(table["time"]))
    write_table(path, table)
    with pytest.raises(waves.MeasureError, match="VCORE"):
        settle.figures(settle_folder)


@pytest.mark.parametrize("bench", ["settle", "alternate", "isi", "powerup"])
def test_command_exits_nonzero_on_empty_folder(tmp_path, bench, capsys):
    assert figures_main.main([bench, str(tmp_path)]) == 1
    assert bench in capsys.readouterr().err


def test_helper_module_is_no_bench(tmp_path, capsys):
    assert figures_main.main(["cases", str(tmp_path)]) == 2
    assert "no bench named cases" in capsys.readouterr().err


def test_command_prints_settle_figures(settle_folder, capsys):
    assert figures_main.main(["settle", str(settle_folder)]) == 0
    assert "err_3ns_pct = 4.97" in capsys.readouterr().out
