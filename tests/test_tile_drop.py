# ==========================================================================
# test_tile_drop.py : the extracted VDDA drop against the strap calculation
# ==========================================================================
# The dc figures of one extracted run at tt (tests/fixtures/column_tile) give
# the drop at the first and the last pixel's t1 sources. Between the two,
# the drop is the strap's alone, so the ladder of straps.py, fed with the
# run's 32 ON currents, must give the same difference. A factor of 2 in the
# sheet resistance, the width or the current fails by far.

from pathlib import Path

import pytest

from scout_pixel import design, straps
from scout_pixel.figures.column_tile import currents
from scout_pixel.layout import tile as tiles
from scout_pixel.waves import read_log

FIXTURES = Path(__file__).parent / "fixtures" / "column_tile"
TOLERANCE = 0.1


def measured():
    found = read_log(FIXTURES / "dc_tt_figures.txt")
    return found["vdda_drop_mv"] - found["vdda_drop_first_mv"]


def hand(pitch_ohms=None):
    tile = tiles.ColumnTile(design.load())
    ohms = pitch_ohms if pitch_ohms is not None else straps.pitch_ohms(tile)["VDDA"]
    ion = [value * 1e-6 for value in currents(read_log(FIXTURES / "dc_tt_run.txt"), "ion")]
    drops = straps.ladder(ohms, ion)
    return (drops[-1] - drops[0]) * 1e3


def test_drop_along_the_column_matches_the_ladder():
    assert hand() == pytest.approx(measured(), rel=TOLERANCE)


def test_a_strap_of_half_the_width_would_not_match():
    tile = tiles.ColumnTile(design.load())
    doubled = 2 * straps.pitch_ohms(tile)["VDDA"]
    assert hand(doubled) != pytest.approx(measured(), rel=TOLERANCE)


def test_the_fixture_is_the_tile_at_its_feed():
    # the drop grows along the column: the first pixel sees less than the last
    found = read_log(FIXTURES / "dc_tt_figures.txt")
    assert 0 < found["vdda_drop_first_mv"] < found["vdda_drop_mv"]
