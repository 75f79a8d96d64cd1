# ==========================================================================
# test_fill.py : density windows and fill of a tile
# ==========================================================================

import klayout.db as db
import pytest

from scout_pixel import fill

DBU = 0.001


def um(value):
    return int(round(value / DBU))


def make_cell(shapes, box=(0, 0, 70, 70)):
    """A cell with a boundary box on 235/4 and (layer, datatype, x0, y0, x1, y1) shapes."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("tile")
    cell.shapes(layout.layer(235, 4)).insert(db.Box(*(um(v) for v in box)))
    for number, datatype, *corners in shapes:
        cell.shapes(layout.layer(number, datatype)).insert(db.Box(*(um(v) for v in corners)))
    return layout, cell


def fill_shapes(layout, cell, name):
    index = layout.find_layer(*fill.LAYERS[name].fill)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# --------------------------------------------------------------------------
# density windows
# --------------------------------------------------------------------------

def test_density_matches_hand_calculation():
    # a 21 um by 70 um li strip in one 70 um window: 30 % by hand
    layout, cell = make_cell([(67, 20, 0, 0, 21, 70)])
    found = fill.fill_cell(layout, cell, ["li1"])
    assert found["li1"][0]["before"] == pytest.approx(0.30, abs=1e-4)


def test_windows_leave_no_sliver():
    box = db.Box(0, 0, um(30.83), um(1191.84))
    found = fill.windows(box, um(70))
    heights = {window.height() for window in found}
    assert len(found) == 18
    assert max(heights) - min(heights) <= 1
    assert found[-1].top == box.top


# --------------------------------------------------------------------------
# fill at the limits
# --------------------------------------------------------------------------

def test_window_below_limit_gets_fill():
    # 34.9 % of li, just under the 35 % limit
    layout, cell = make_cell([(67, 20, 0, 0, 24.43, 70)])
    found = fill.fill_cell(layout, cell, ["li1"])
    row = found["li1"][0]
    added = fill_shapes(layout, cell, "li1")
    assert row["before"] < 0.35
    assert not added.is_empty()
    assert row["after"] >= 0.35
    assert row["met"]


def test_window_at_limit_is_left_alone():
    layout, cell = make_cell([(67, 20, 0, 0, 24.5, 70)])
    found = fill.fill_cell(layout, cell, ["li1"])
    assert found["li1"][0]["before"] == pytest.approx(0.35, abs=1e-6)
    assert fill_shapes(layout, cell, "li1").is_empty()


def test_fill_keeps_clear_of_drawn_shapes_and_edge():
    layout, cell = make_cell([(68, 20, 10, 10, 20, 60)])
    fill.fill_cell(layout, cell, ["met1"])
    added = fill_shapes(layout, cell, "met1")
    drawn = db.Region(db.Box(um(10), um(10), um(20), um(60)))
    clear = um(fill.LAYERS["met1"].clear)
    assert not added.is_empty()
    assert added.interacting(drawn.sized(clear - 1)).is_empty()
    inner = db.Region(db.Box(um(fill.EDGE), um(fill.EDGE), um(70 - fill.EDGE), um(70 - fill.EDGE)))
    assert (added - inner).is_empty()


def test_fill_keeps_clear_of_capm_on_met3():
    layout, cell = make_cell([(70, 20, 0, 0, 5, 5), (89, 44, 30, 30, 40, 40)])
    fill.fill_cell(layout, cell, ["met3"])
    added = fill_shapes(layout, cell, "met3")
    capm = db.Region(db.Box(um(30), um(30), um(40), um(40))).sized(um(1.5) - 1)
    assert added.interacting(capm).is_empty()


def test_fill_stays_under_the_most():
    layout, cell = make_cell([(69, 20, 0, 0, 1, 70)])
    found = fill.fill_cell(layout, cell, ["met2"])
    assert found["met2"][0]["after"] <= fill.LAYERS["met2"].most


# --------------------------------------------------------------------------
# refusals
# --------------------------------------------------------------------------

def test_missing_layer_fails():
    layout, cell = make_cell([(67, 20, 0, 0, 10, 10)])
    with pytest.raises(fill.FillError, match="nothing drawn on met2"):
        fill.fill_cell(layout, cell, ["met2"])


def test_unknown_layer_fails():
    layout, cell = make_cell([(67, 20, 0, 0, 10, 10)])
    with pytest.raises(fill.FillError, match="no fill rule"):
        fill.fill_cell(layout, cell, ["nolayer"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(fill.FillError, match="no layout"):
        fill.fill_gds(tmp_path / "none.gds", tmp_path / "out.gds", ["li1"])


def test_garbled_gds_fails(tmp_path):
    source = tmp_path / "garbled.gds"
    source.write_bytes(b"not a layout")
    with pytest.raises(fill.FillError, match="not a readable layout"):
        fill.fill_gds(source, tmp_path / "out.gds", ["li1"])


def test_command_fails_on_missing_layer(tmp_path):
    layout, cell = make_cell([(67, 20, 0, 0, 10, 10)])
    source = tmp_path / "tile.gds"
    layout.write(str(source))
    assert fill.main([str(source), str(tmp_path / "out.gds"), "--layers", "li1,met4"]) == 1


# --------------------------------------------------------------------------
# summary picks the least and the greatest window
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0.36, 0.41), (0.41, 0.36)])
def test_summary_least_and_greatest_in_both_orders(order):
    rows = [{"window": [0, 0, 1, 1], "before": value, "after": value, "met": True}
            for value in order]
    text = fill.summary({"met1": rows})
    assert "36.0 % to  41.0 %" in text
    assert "0 of 2 windows" in text


def test_summary_counts_missed_windows():
    rows = [{"window": [0, 0, 1, 1], "before": 0.2, "after": 0.3, "met": False},
            {"window": [0, 1, 1, 2], "before": 0.4, "after": 0.4, "met": True}]
    assert "1 of 2 windows outside" in fill.summary({"li1": rows})
