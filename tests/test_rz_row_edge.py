# ==========================================================================
# test_rz_row_edge.py : copied row edge of rz_pixel against real cells
# ==========================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from scout_pixel import spice
from scout_pixel.figures.rz_pixel import row_edge, rz
from scout_pixel.waves import MeasureError
from test_rz_figures import final_figures, flat_levels, rz_table, with_mean, write_log, write_table

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"copied": ROOT / "benches/rz_pixel/rz.sp", "real": ROOT / "tests/cases/rz_pixel/rz_32.sp"}


def write_run(folder, levels):
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "rz_edge.txt", rz_table(levels))
    write_log(folder, **final_figures("edge"))
    return folder


# --------------------------------------------------------------------------
# Comparison
# --------------------------------------------------------------------------

def test_identical_runs_agree(tmp_path):
    copied = write_run(tmp_path / "copied", flat_levels())
    real = write_run(tmp_path / "real", flat_levels())
    found = row_edge.compare(copied, real)
    assert found["mean_difference_pp"] == pytest.approx(0.0, abs=1e-9)
    assert row_edge.misses(found) == []


@pytest.mark.parametrize("shift, missed", [(0.6, True), (0.4, False), (-0.6, True), (-0.4, False)])
def test_one_symbol_mean_past_the_agreement(tmp_path, shift, missed):
    # symbol 5 (an 11 hold on A) moves by shift points in the real run only
    copied = write_run(tmp_path / "copied", flat_levels())
    real = write_run(tmp_path / "real", with_mean(flat_levels(), 5, shift))
    found = row_edge.compare(copied, real)
    assert found["mean_5_difference_pp"] == pytest.approx(-shift, abs=1e-6)
    assert found["mean_difference_pp"] == pytest.approx(-shift, abs=1e-6)
    assert bool(row_edge.misses(found)) == missed
    if missed:
        assert row_edge.misses(found)[0].startswith("symbol 5 mean")


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_largest_difference_keeps_its_sign_in_both_orders(tmp_path, first, second):
    copied = write_run(tmp_path / "copied", with_mean(with_mean(flat_levels(), 2, first), 6, second))
    real = write_run(tmp_path / "real", flat_levels())
    found = row_edge.compare(copied, real)
    assert found["mean_difference_pp"] == pytest.approx(-0.7, abs=1e-6)


def test_end_of_symbol_difference(tmp_path):
    # symbol 4 ends 1 % of its carrier's final higher in the copied run
    levels = flat_levels()
    mid, end = levels[4]
    levels[4] = (mid, end + 0.01 * rz_final(rz.carrier(4)))
    copied = write_run(tmp_path / "copied", levels)
    real = write_run(tmp_path / "real", flat_levels())
    found = row_edge.compare(copied, real)
    assert found["end_4_difference_pp"] == pytest.approx(1.0, abs=1e-6)
    assert any(miss.startswith("symbol 4 end") for miss in row_edge.misses(found))


def rz_final(subpixel):
    return final_figures("edge")[f"ifinal_edge_{subpixel}_ua"] * 1e-6


def test_missing_run_fails(tmp_path):
    copied = write_run(tmp_path / "copied", flat_levels())
    with pytest.raises(MeasureError):
        row_edge.compare(copied, tmp_path / "absent")


def test_incomplete_comparison_fails():
    with pytest.raises(MeasureError):
        row_edge.misses({"mean_difference_pp": 0.0})


# --------------------------------------------------------------------------
# The two decks at tt
# --------------------------------------------------------------------------

def run(name, folder):
    corner = spice.corners(ROOT / "signoff/rz_pixel.limits.toml")["tt"]
    text = DECKS[name].read_text().replace(".include cells/", f".include {ROOT}/cells/")
    title, body = text.split("\n", 1)
    spice.run(title + "\n" + spice.header(corner) + body, folder / name, name="run", timeout=3600)
    return folder / name


@pytest.mark.long
def test_copied_row_edge_matches_real_cells(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = {name: pool.submit(run, name, tmp_path) for name in DECKS}
        found = row_edge.compare(folders["copied"].result(), folders["real"].result())
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/rz_row_edge.txt").write_text(
        "\n".join(f"{name:26s} {value:.6g}" for name, value in found.items()) + "\n")
    assert not row_edge.misses(found)
