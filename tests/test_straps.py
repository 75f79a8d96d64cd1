# ==========================================================================
# test_straps.py : strap resistance, ladder drop and Elmore delay
# ==========================================================================

import pytest

from scout_pixel import design, straps
from scout_pixel.layout import tile


def test_piece_by_hand():
    # 4 um of met5, 2 um wide: two squares at 29 mohm
    assert straps.Piece("met5", 2.0, 4.0).ohms() == pytest.approx(0.058)
    assert straps.Piece("met4", 1.0, 10.0).ohms() == pytest.approx(0.47)


def test_series_and_parallel():
    assert straps.series(1.0, 2.0) == pytest.approx(3.0)
    assert straps.parallel(2.0, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("currents, drops", [([1.0, 2.0], [3.0, 5.0]),
                                             ([2.0, 1.0], [3.0, 4.0])])
def test_ladder_in_both_orders(currents, drops):
    # the first segment carries both taps, the second the last tap only
    assert straps.ladder(1.0, currents) == pytest.approx(drops)


def test_ladder_of_equal_taps_is_half_of_ir():
    found = straps.ladder(0.01, [1e-3] * 32)
    assert found[-1] == pytest.approx(0.01 * 1e-3 * 32 * 33 / 2)


def test_elmore_by_hand():
    assert straps.elmore(1.0, 1e-12, 1) == pytest.approx(1e-12)
    assert straps.elmore(2.0, 1e-12, 2) == pytest.approx(6e-12)


@pytest.mark.parametrize("make", [lambda: straps.Piece("nolayer", 1.0, 1.0).ohms(),
                                  lambda: straps.Piece("met5", 0.0, 1.0).ohms(),
                                  lambda: straps.parallel(1.0, 0.0),
                                  lambda: straps.ladder(1.0, [])])
def test_refusals(make):
    with pytest.raises(straps.StrapError):
        make()


def test_tile_vdda_strap_by_hand():
    # met5 over 0.8 um to 20.055 um, one pitch of 37.245 um, beside the
    # pixel's met4; the met5 alone gives 0.0561 ohm
    ohms = straps.pitch_ohms(tile.ColumnTile(design.load(), pixels=2))
    met5 = 0.029 * 37.245 / (20.055 - 0.8)
    assert met5 == pytest.approx(0.0561, abs=1e-4)
    assert 0.7 * met5 < ohms["VDDA"] < met5
    # VSS: the pixel's bus from 29.87 um, widened to 0.45 um short of the
    # tile's 32.13 um edge
    assert ohms["VSS"] == pytest.approx(0.047 * 37.245 / (32.13 - 0.45 - 29.87))
