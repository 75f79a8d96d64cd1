# ==========================================================================
# test_tile_layout.py : Tcl of column_tile, pixels, straps and ports
# ==========================================================================

import re

import pytest

from scout_pixel import design, netlist
from scout_pixel.layout import LayoutError, tile


@pytest.fixture(scope="module")
def drawn():
    column = tile.ColumnTile(design.load())
    return column, column.draw()


def rects(text, layer):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["rect", layer]:
            found.append(tuple(float(word) for word in words[2:6]))
    return found


def test_ports_in_order():
    names = tile.ports(2)
    assert names == ("VDDA", "VCORE", "VSS", "VOFF", "COL",
                     "ROW_0", "ROW_PREV_0", "VSOURCE_0", "VCASC_0", "ANODE_0",
                     "ROW_1", "ROW_PREV_1", "VSOURCE_1", "VCASC_1", "ANODE_1")
    assert len(tile.ports()) == 5 + 5 * 32


def test_pixels_stacked_from_the_top(drawn):
    column, text = drawn
    places = [line.split() for line in text.splitlines() if line.startswith("place ")]
    assert len(places) == 32
    heights = {words[2]: float(words[5]) for words in places}
    assert heights["pixel_0"] == pytest.approx(column.height - column.pitch, abs=1e-3)
    assert heights["pixel_31"] == pytest.approx(0.0)
    steps = sorted(heights.values())
    assert all(b - a == pytest.approx(column.pitch, abs=1e-3) for a, b in zip(steps, steps[1:]))


def test_every_port_labelled_once(drawn):
    column, text = drawn
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pin"]:
            assert words[1] not in pins, words[1]
            pins[words[1]] = (words[2], int(words[7]))
    assert set(pins) == set(column.ports)
    for index, name in enumerate(column.ports, start=1):
        assert pins[name][1] == index
    assert pins["VDDA"][0] == pins["VCORE"][0] == "m5"
    assert {pins[f"ANODE_{index}"][0] for index in range(32)} == {"m5"}


def test_supplies_labelled_at_the_top_edge(drawn):
    column, text = drawn
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pin"] and words[1] in tile.SHARED:
            assert float(words[6]) == pytest.approx(column.height, abs=1e-3)


def test_straps_clear_of_the_anode_pads(drawn):
    column, text = drawn
    x0, y0, x1, y1 = column.pixel.pad
    for index in range(column.pixels):
        base = column.origin(index)
        for left, bottom, right, top in rects(text, "m5"):
            if (left, right) in (column.vdda_x, column.vcore_x, column.strip_x):
                gap_x = max(x0 - right, left - x1)
                gap_y = max(base + y0 - top, bottom - (base + y1))
                assert max(gap_x, gap_y) >= tile.M5_SPACE - 1e-6


def test_vdda_strap_runs_the_whole_column(drawn):
    column, text = drawn
    straps = [r for r in rects(text, "m5") if (r[0], r[2]) == column.vdda_x]
    assert any(r[1] == 0.0 and r[3] == pytest.approx(column.height, abs=1e-3) for r in straps)


def test_vcore_strip_runs_past_the_pads(drawn):
    column, text = drawn
    assert column.strip_x[0] - column.pixel.pad[2] >= tile.M5_SPACE - 1e-6
    assert column.strip_x[1] - column.strip_x[0] >= tile.M5_WIDTH
    strip = tuple(round(value, 3) for value in (column.strip_x[0], 0.0, column.strip_x[1], column.height))
    assert strip in rects(text, "m5")


def test_vcore_segments_reach_the_top(drawn):
    column, _ = drawn
    segments = column.vcore_segments()
    assert len(segments) == 32
    assert segments[0][1] == pytest.approx(column.height, abs=1e-3)
    for bottom, top in segments:
        assert top - bottom > 2 * tile.M5_WIDTH


def test_met5_density_under_the_kit_limit(drawn):
    # the kit's density deck takes the whole tile: met5 at most 76 %
    column, _ = drawn
    x0, y0, x1, y1 = column.pixel.pad
    strip = column.strip_x[1] - column.strip_x[0]
    wide = column.vcore_x[1] - column.vcore_x[0]
    area = (column.vdda_x[1] - column.vdda_x[0] + strip) * column.height
    area += sum(top - bottom for bottom, top in column.vcore_segments()) * (wide - strip)
    area += column.pixels * (x1 - x0) * (y1 - y0)
    assert area / (column.width * column.height) < 0.76


def test_area_under_the_row():
    column = tile.ColumnTile(design.load())
    assert column.width * column.height <= 38400


def test_no_pixels_refused():
    with pytest.raises(LayoutError):
        tile.ColumnTile(design.load(), pixels=0)


def test_schematic_matches_ports(tmp_path):
    path = netlist.write_tile(tmp_path, pixels=3)
    text = path.read_text()
    header = re.search(r"^\.subckt column_tile (.*)$", text, re.M).group(1).split()
    assert tuple(header) == tile.ports(3)
    instances = re.findall(r"^Xpixel_(\d+) (.*) led_pixel$", text, re.M)
    assert [int(index) for index, _ in instances] == [0, 1, 2]
    assert instances[2][1].split() == ["VDDA", "VCORE", "VSS", "VOFF", "VSOURCE_2", "VCASC_2",
                                       "ROW_2", "ROW_PREV_2", "COL", "ANODE_2"]


def test_vss_bus_widened_into_the_margin(drawn):
    column, text = drawn
    found = [rect for rect in rects(text, "m4") if rect[0] == pytest.approx(column.pixel.vss_x[0])]
    assert found, "no met4 over the pixel's VSS bus"
    left, bottom, right, top = found[0]
    assert (bottom, top) == (pytest.approx(0.0), pytest.approx(column.height, abs=1e-3))
    assert right > column.pixel.width
    assert column.width - right == pytest.approx(tile.VSS_EDGE)
