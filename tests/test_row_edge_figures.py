# ==========================================================================
# test_row_edge_figures.py : row-edge comparison on synthetic waveforms
# ==========================================================================

import numpy as np
import pytest

from scout_pixel.figures import row_edge
from scout_pixel.waves import MeasureError

VCORE = 1.8
FINAL = 400e-6
T0 = 10e-9


def grid(stop=25e-9, step=10e-12):
    return np.arange(0.0, stop + step / 2, step)


def turn_on(time, tau=1e-9):
    # CTRL crosses at T0 + 50 ps, the current starts on a point of every grid
    start = T0 + 60e-12
    return np.where(time < start, 0.0, FINAL * (1.0 - np.exp(-(time - start) / tau)))


def ramp(time):
    # reaches FINAL 1 ns after the start and stays there
    return FINAL * np.clip((time - T0 - 60e-12) / 1e-9, 0.0, 1.0)


def write_run(folder, time, current, final=FINAL):
    folder.mkdir(parents=True, exist_ok=True)
    columns = {"time": time, "i(vjunction)": current,
               "v(xdut.ctrl)": VCORE * np.clip(1.0 - (time - T0) / 100e-12, 0.0, 1.0),
               "v(xdut.a)": np.full_like(time, 2.8), "v(vdda)": np.full_like(time, 3.3),
               "v(vcore)": np.full_like(time, VCORE)}
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "settle_edge.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"Circuit: settle\nifinal_edge_ua = {final * 1e6}\n")
    return folder


def bump(time, at, percent, width=50e-12):
    # a triangle of the given height in % of FINAL
    return FINAL * percent / 100.0 * np.clip(1.0 - np.abs(time - at) / width, 0.0, None)


def pair(tmp_path, copied_current, real_current, copied_time=None):
    time = grid()
    copied_time = time if copied_time is None else copied_time
    return (write_run(tmp_path / "copied", copied_time, copied_current),
            write_run(tmp_path / "real", time, real_current))


# --------------------------------------------------------------------------
# Agreement
# --------------------------------------------------------------------------

def test_identical_runs_agree(tmp_path):
    time = grid()
    found = row_edge.compare(*pair(tmp_path, turn_on(time), turn_on(time)))
    assert found["err_3ns_difference_pp"] == 0.0
    assert found["sample_difference_pct"] == 0.0
    assert not row_edge.misses(found)


def test_samples_on_other_grids_are_interpolated(tmp_path):
    # the same waveform on a coarser grid differs only by interpolation
    time = grid()
    coarse = grid(step=20e-12)
    found = row_edge.compare(*pair(tmp_path, turn_on(coarse), turn_on(time), copied_time=coarse))
    assert abs(found["sample_difference_pct"]) < 0.05
    assert not row_edge.misses(found)


@pytest.mark.parametrize("offset, missed", [(0.49, False), (0.51, True)])
def test_figure_agreement_limit(tmp_path, offset, missed):
    # a late dip of the current moves err_3ns_pct alone by the offset
    time = grid()
    late = np.where(time > 20e-9, FINAL * offset / 100.0, 0.0)
    found = row_edge.compare(*pair(tmp_path, ramp(time) - late, ramp(time)))
    assert found["err_3ns_difference_pp"] == pytest.approx(offset, abs=1e-6)
    assert found["overshoot_difference_pp"] == 0.0
    assert any("err_3ns_pct" in miss for miss in row_edge.misses(found)) == missed


@pytest.mark.parametrize("height, missed", [(0.49, False), (0.51, True)])
def test_overshoot_agreement_limit(tmp_path, height, missed):
    # a bump above FINAL within 3 ns of the turn-on moves overshoot_pct alone
    time = grid()
    found = row_edge.compare(*pair(tmp_path, ramp(time) + bump(time, 12e-9, height), ramp(time)))
    assert found["overshoot_difference_pp"] == pytest.approx(height, abs=1e-6)
    assert found["err_3ns_difference_pp"] == 0.0
    assert any("overshoot_pct" in miss for miss in row_edge.misses(found)) == missed


@pytest.mark.parametrize("height, missed", [(0.99, False), (1.01, True)])
def test_sample_agreement_limit(tmp_path, height, missed):
    # a short dip during the rise leaves both figures alone
    time = grid()
    current = ramp(time)
    found = row_edge.compare(*pair(tmp_path, current - bump(time, 10.5e-9, height), current))
    assert found["sample_difference_pct"] == pytest.approx(-height, abs=1e-6)
    assert found["err_3ns_difference_pp"] == 0.0
    assert [miss.startswith("junction current") for miss in row_edge.misses(found)] == ([True] if missed else [])


@pytest.mark.parametrize("first, second", [(0.6, -1.2), (-1.2, 0.6)])
def test_largest_sample_difference_in_both_orders(tmp_path, first, second):
    time = grid()
    current = turn_on(time)
    copied = current + bump(time, 11e-9, first) + bump(time, 12e-9, second)
    _, difference = row_edge.sample_difference(
        *[row_edge.load(folder)[0] for folder in pair(tmp_path, copied, current)], FINAL)
    assert difference == pytest.approx(-1.2, abs=1e-6)


def test_difference_keeps_its_sign(tmp_path):
    time = grid()
    found = row_edge.compare(*pair(tmp_path, turn_on(time), turn_on(time) + bump(time, 14e-9, 1.5)))
    assert found["sample_difference_pct"] == pytest.approx(-1.5, abs=1e-6)
    assert found["sample_time_s"] == pytest.approx(14e-9, abs=1e-15)


def test_samples_before_the_turn_on_are_ignored(tmp_path):
    time = grid()
    found = row_edge.compare(*pair(tmp_path, turn_on(time) + bump(time, 5e-9, 3.0), turn_on(time)))
    assert found["sample_difference_pct"] == 0.0


# --------------------------------------------------------------------------
# Missing or garbled runs
# --------------------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    copied, real = pair(tmp_path, turn_on(grid()), turn_on(grid()))
    (real / "settle_edge.txt").unlink()
    with pytest.raises(MeasureError, match="no waveform"):
        row_edge.compare(copied, real)


@pytest.mark.parametrize("text, message", [
    ("Circuit: settle\n", "ifinal_edge_ua is missing"),
    ("ifinal_edge_ua = 4.0.0\n", "ifinal_edge_ua is missing"),
    ("ifinal_edge_ua = nan\n", "not a number"),
    ("ifinal_edge_ua = 0\n", "not positive"),
])
def test_garbled_log_fails(tmp_path, text, message):
    copied, real = pair(tmp_path, turn_on(grid()), turn_on(grid()))
    (copied / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        row_edge.compare(copied, real)


def test_truncated_waveform_fails(tmp_path):
    copied, real = pair(tmp_path, turn_on(grid()), turn_on(grid()))
    path = real / "settle_edge.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0]]) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        row_edge.compare(copied, real)


def test_run_that_ends_before_the_turn_on_fails(tmp_path):
    short = grid(stop=9e-9)
    copied, real = pair(tmp_path, turn_on(short), turn_on(grid()), copied_time=short)
    with pytest.raises(MeasureError, match="no fall"):
        row_edge.compare(copied, real)
