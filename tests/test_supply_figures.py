# ==========================================================================
# test_supply_figures.py : ion_shift_pct on synthetic waveforms
# ==========================================================================

from pathlib import Path

import numpy as np
import pytest

from scout_pixel import benches
from scout_pixel.figures import supply
from scout_pixel.waves import MeasureError

REFERENCE_UA = 400.0


def write_table(path, shifts, reference):
    # piecewise constant current, one value a symbol, 1 ps ramps between
    starts = supply.grid()
    symbol = benches.SYMBOL * 1e-9
    rows = [(0.0, reference)]
    for start in starts:
        value = reference * (1 + shifts.get(round(start * 1e9, 3), 0.0) / 100)
        rows += [(start + 1e-12, value), (start + symbol - 1e-12, value)]
    rows.append((benches.T_STOP * 1e-9, reference))
    lines = [" time i(vjunc_dut) v(vsource) v(vcasc)"]
    lines += [f" {t:.6e} {i * 1e-6:.9e} 2.2 1.5" for t, i in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, shifts, reference=REFERENCE_UA, log=None, toggling=None):
    # the held run with shifts, the toggling run with its own or none
    write_table(folder / "supply.txt", shifts, reference)
    write_table(folder / "supply_toggling.txt", toggling or {}, reference)
    (folder / "run.log").write_text(log if log is not None else f"ion_op_ua = {reference}\n")


def symbol(k):
    return round(benches.T_START + k * benches.SYMBOL, 3)


def test_steady_current_has_no_shift(tmp_path):
    write_run(tmp_path, {})
    assert supply.figures(tmp_path)["ion_shift_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shift", [2.01, -2.01])
def test_just_past_the_limit_in_both_signs(tmp_path, shift):
    write_run(tmp_path, {symbol(5): shift})
    found = supply.figures(tmp_path)
    assert found["ion_shift_pct"] == pytest.approx(2.01, abs=1e-3)
    assert found["shift_aggressors_pct"] == pytest.approx(shift, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.5, -2.5), (-2.5, 1.5)])
def test_largest_shift_in_both_orders(tmp_path, first, second):
    write_run(tmp_path, {symbol(3): first, symbol(4): second})
    assert supply.figures(tmp_path)["ion_shift_pct"] == pytest.approx(2.5, abs=1e-3)


def test_parts_are_told_apart(tmp_path):
    write_run(tmp_path, {symbol(2): 1.0, symbol(53): 3.0, symbol(73): -4.0})
    found = supply.figures(tmp_path)
    assert found["shift_aggressors_pct"] == pytest.approx(1.0, abs=1e-3)
    assert found["shift_droop_pct"] == pytest.approx(3.0, abs=1e-3)
    assert found["shift_recovery_pct"] == pytest.approx(-4.0, abs=1e-3)
    assert found["ion_shift_pct"] == pytest.approx(4.0, abs=1e-3)


def test_droop_and_recovery_edges_fall_in_their_parts():
    for recover in (benches.T_RECOVER, benches.T_RECOVER_TOGGLING):
        parts = supply.parts(recover)
        assert parts["droop"][0] <= benches.T_DROOP < parts["droop"][0] + benches.SYMBOL - 1.0
        assert parts["recovery"][0] <= recover < parts["recovery"][0] + benches.SYMBOL - 1.0


@pytest.mark.parametrize("held, toggling", [(1.8, -2.1), (-2.1, 1.8)])
def test_worse_run_in_both_orders(tmp_path, held, toggling):
    write_run(tmp_path, {symbol(53): held}, toggling={symbol(53): toggling})
    found = supply.figures(tmp_path)
    assert found["ion_shift_pct"] == pytest.approx(2.1, abs=1e-3)
    assert found["shift_droop_pct"] == pytest.approx(held, abs=1e-3)
    assert found["shift_droop_toggling_pct"] == pytest.approx(toggling, abs=1e-3)


def test_toggling_run_recovers_one_symbol_later(tmp_path):
    # symbol 73 is still the droop in the toggling run, 74 its recovery
    write_run(tmp_path, {}, toggling={symbol(73): -1.0, symbol(74): 1.5})
    found = supply.figures(tmp_path)
    assert found["shift_droop_toggling_pct"] == pytest.approx(-1.0, abs=1e-3)
    assert found["shift_recovery_toggling_pct"] == pytest.approx(1.5, abs=1e-3)


def test_toggling_run_turns_on_at_the_droop_and_off_at_the_recovery():
    # the pulse starts OFF (high) at T_START and changes every symbol, so
    # the aggressors are ON in odd symbols and OFF in even ones
    def index(edge):
        return round((supply.symbol_start(edge) - benches.T_START) / benches.SYMBOL)

    assert index(benches.T_DROOP) % 2 == 1
    assert index(benches.T_RECOVER_TOGGLING) % 2 == 0
    deck = (Path(__file__).resolve().parent.parent / "benches/supply.sp").read_text()
    assert "pulse(0 {vcore*toggling} {t_start} 50p 50p 2.95n 6n)" in deck
    assert "alterparam toggling = 1" in deck and "supply_toggling.txt" in deck


def test_missing_toggling_run_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "supply_toggling.txt").unlink()
    with pytest.raises(MeasureError, match="no waveform"):
        supply.figures(tmp_path)


def test_window_mean_against_hand_average(tmp_path):
    # half a symbol at +6 % and half at 0 averages +3 %
    start = supply.grid()[4]
    symbol_s = benches.SYMBOL * 1e-9
    time = np.array([0.0, start + symbol_s / 2, start + symbol_s / 2 + 1e-15, benches.T_STOP * 1e-9])
    current = np.array([1.06, 1.06, 1.0, 1.0]) * REFERENCE_UA * 1e-6
    starts, shifts = supply.shifts(time, current, REFERENCE_UA * 1e-6)
    assert shifts[4] == pytest.approx(3.0, abs=1e-3)
    assert shifts[3] == pytest.approx(6.0, abs=1e-6)


def test_missing_reference_fails(tmp_path):
    write_run(tmp_path, {}, log="Circuit: supply\n")
    with pytest.raises(MeasureError, match="ion_op_ua"):
        supply.figures(tmp_path)


def test_garbled_reference_fails(tmp_path):
    write_run(tmp_path, {}, log="ion_op_ua = -400\n")
    with pytest.raises(MeasureError, match="not positive"):
        supply.figures(tmp_path)


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, {})
    path = tmp_path / "supply.txt"
    path.write_text(path.read_text().replace("2.2 1.5", "2.2", 1))
    with pytest.raises(MeasureError, match="columns"):
        supply.figures(tmp_path)


def test_short_waveform_fails(tmp_path):
    write_run(tmp_path, {})
    path = tmp_path / "supply.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError, match="outside"):
        supply.figures(tmp_path)


def test_missing_waveform_fails(tmp_path):
    write_run(tmp_path, {})
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(MeasureError, match="no waveform"):
        supply.figures(tmp_path)
