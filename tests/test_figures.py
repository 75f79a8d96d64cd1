# ==========================================================================
# test_figures.py : waveform measures and the dc pixel choice
# ==========================================================================

import numpy as np
import pytest

from scout_pixel import waves
from scout_pixel.figures import __main__ as figures_main
from scout_pixel.figures import dc


# --------------------------------------------------------------------------
# Waveform measures
# --------------------------------------------------------------------------

def test_window_means_against_hand_average():
    # ramp from 0 to 6 over 6 ns: means 1.5 and 4.5 over the two 3 ns windows
    time = np.linspace(0, 6e-9, 61)
    values = time * 1e9
    means = waves.window_means(time, values, [0.0, 3e-9], 3e-9)
    assert means == pytest.approx([1.5, 4.5], rel=1e-9)


def test_window_mean_of_step_inside_window():
    # 100 for 1 ns then 400 for 2 ns: (100 + 800) / 3 = 300
    time = np.array([0.0, 1e-9, 1e-9, 3e-9])
    values = np.array([100.0, 100.0, 400.0, 400.0])
    assert waves.window_means(time, values, [0.0], 3e-9)[0] == pytest.approx(300.0)


def test_window_outside_run_fails():
    time = np.linspace(0, 6e-9, 7)
    with pytest.raises(waves.MeasureError, match="outside"):
        waves.window_means(time, time, [4e-9], 3e-9)


@pytest.mark.parametrize("edge, expected", [("rise", 1.5e-9), ("fall", 4.5e-9)])
def test_crossing_edges(edge, expected):
    time = np.arange(7) * 1e-9
    values = np.array([0, 0, 1, 1, 1, 0, 0], dtype=float)
    assert waves.crossing(time, values, 0.5, edge) == pytest.approx(expected)


def test_crossing_that_never_happens_fails():
    time = np.arange(4) * 1e-9
    with pytest.raises(waves.MeasureError, match="no rise"):
        waves.crossing(time, np.zeros(4), 0.5, "rise")


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-1.0, 3.0, -2.0], 3.0)])
def test_extreme_keeps_sign_in_both_orders(values, expected):
    assert waves.extreme(values) == expected


def write_table(path, text):
    path.write_text(text)
    return path


def test_table_reads_named_columns(tmp_path):
    path = write_table(tmp_path / "w.txt", " time i(vjunction)\n 0 1\n 1e-9 2\n")
    table = waves.read_table(path)
    assert list(waves.vector(table, "I(VJUNCTION)")) == [1.0, 2.0]


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time i(vjunction)\n 0 1\n 1e-9\n", "columns"),
    (" time i(vjunction)\n 0 1\n 1e-9 x\n", "could not convert"),
    (" time i(vjunction)\n 0 1\n", "fewer than two"),
    (" time i(vjunction)\n 0 1\n 1e-9 nan\n", "not a number"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(waves.MeasureError, match=message):
        waves.read_table(write_table(tmp_path / "w.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no waveform"):
        waves.read_table(tmp_path / "none.txt")


def test_missing_vector_fails(tmp_path):
    table = waves.read_table(write_table(tmp_path / "w.txt", " time a\n 0 1\n 1 2\n"))
    with pytest.raises(waves.MeasureError, match="vector b is missing"):
        waves.vector(table, "b")


# --------------------------------------------------------------------------
# dc: near or far pixel
# --------------------------------------------------------------------------

def test_near_chosen_when_nearer_a_limit():
    assert dc.choose(350.0, 380.0, 350.0, 380.0) == 350.0


def test_far_chosen_when_nearer_a_limit():
    assert dc.choose(400.0, 420.0, 400.0, 420.0) == 420.0


def test_choice_follows_nominal_not_sample():
    # the sample's far value is nearer a limit, but the nominal near is
    assert dc.choose(380.0, 350.0, 350.0, 380.0) == 380.0


@pytest.mark.parametrize("near, far, expected", [
    (345.5, 380.0, 345.5),   # just under the lower limit, near
    (380.0, 345.5, 345.5),   # just under the lower limit, far
    (422.5, 400.0, 422.5),   # just over the upper limit, near
    (400.0, 422.5, 422.5),   # just over the upper limit, far
])
def test_value_just_past_a_limit_is_reported(near, far, expected):
    assert dc.choose(near, far, near, far) == expected


LOG = """ion_near_ua = 395.59
ion_far_ua = 374.88
nominal_near_ua = 395.59
nominal_far_ua = 374.88
ioff_na = 199.95
"""


def test_dc_figures_from_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: deck\n" + LOG)
    # near: 26.81 uA from the upper limit; far: 29.28 uA from the lower one
    assert dc.figures(tmp_path) == {"ion_ua": pytest.approx(395.59)}


@pytest.mark.parametrize("drop", ["ion_near_ua", "ion_far_ua", "nominal_near_ua", "nominal_far_ua"])
def test_dc_missing_figure_fails(tmp_path, drop):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(drop))
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(waves.MeasureError, match=drop):
        dc.figures(tmp_path)


def test_dc_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("ion_far_ua = 374.88", "ion_far_ua = 374.8.8"))
    with pytest.raises(waves.MeasureError, match="ion_far_ua"):
        dc.figures(tmp_path)


def test_dc_missing_log_fails(tmp_path):
    with pytest.raises(waves.MeasureError, match="no log"):
        dc.figures(tmp_path)


def test_command_exits_nonzero_on_missing_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text("ion_near_ua = 1\n")
    assert figures_main.main(["dc", str(tmp_path)]) == 1
    assert "ion_far_ua" in capsys.readouterr().err


def test_command_prints_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert figures_main.main(["dc", str(tmp_path)]) == 0
    assert "ion_ua = 395.59" in capsys.readouterr().out
