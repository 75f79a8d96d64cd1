# ==========================================================================
# test_rz_layout.py : Tcl of rz_pixel, subpixels, ports and logic
# ==========================================================================

import pytest

from scout_pixel import design
from scout_pixel.layout import rz
from test_tile_layout import rects


@pytest.fixture(scope="module")
def drawn():
    pixel = rz.RzPixel(design.load_rz())
    return pixel, pixel.draw()


def kit_cells(text):
    # instance name: (model or cell, x, y, orientation or None)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            found[words[1]] = (words[2], float(words[3]), float(words[4]), None)
        elif words[:1] == ["mim"]:
            found[words[1]] = (words[2], float(words[4]), float(words[5]), words[3])
        elif words[:1] == ["place"]:
            found[words[2]] = (words[1], float(words[4]), float(words[5]), words[3])
    return found


def test_subpixels_mirrored(drawn):
    pixel, text = drawn
    cells = kit_cells(text)
    a = {name[:-2]: cell for name, cell in cells.items() if name.endswith("_A")}
    b = {name[:-2]: cell for name, cell in cells.items() if name.endswith("_B")}
    assert len(a) == len(b) > 10
    assert a.keys() == b.keys()
    for name in a:
        model_a, x_a, y_a, _ = a[name]
        model_b, x_b, y_b, _ = b[name]
        assert model_a == model_b
        assert y_a == pytest.approx(y_b, abs=1e-6)
        assert x_a + x_b == pytest.approx(2 * pixel.centre, abs=0.006), name
    assert a["U"][3] == "90h" and b["U"][3] == "90"


def test_ports_labelled(drawn):
    _, text = drawn
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pin"] and len(words) == 8:
            pins[words[1]] = (words[2], int(words[7]))
    for index, name in enumerate(rz.PORTS, start=1):
        assert name in pins, name
        assert pins[name][0] in ("m3", "m4", "m5")
        assert pins[name][1] == index
    assert pins["ANODE_A"][0] == pins["ANODE_B"][0] == "m5"


def test_a211o_from_kit(drawn):
    _, text = drawn
    assert "addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag" in text
    placed = [line.split() for line in text.splitlines() if line.startswith("place ")]
    assert sorted(words[2] for words in placed) == ["U_A", "U_B"]
    assert {words[1] for words in placed} == {rz.A211O_CELL}


def test_vss_buses_clear_of_the_edges(drawn):
    # two abutted cells put their VSS buses side by side: met4.2 is 0.3 um
    pixel, text = drawn
    met4 = rects(text, "m4")
    assert min(rect[0] for rect in met4) == pytest.approx(0.15)
    assert max(rect[2] for rect in met4) == pytest.approx(pixel.total_width - 0.15)


def test_col_join_below_the_ccomp_reach(drawn):
    # met3 this low lies within capm.11 (1.34 um) of the Ccomp plates of
    # the cell abutted below, so COL crosses on met2
    pixel, text = drawn
    top = max(cap.y + cap.w / 2 for cap in (pixel.pas["ccl"], pixel.pas["cn"]))
    assert top == pytest.approx(36.77, abs=0.5)
    reach = top + 1.34 - pixel.height
    low = [rect for rect in rects(text, "m3") if rect[1] < reach and rect[2] - rect[0] > 2.0]
    assert low == []
    joins = [rect for rect in rects(text, "m2") if rect[1] < rz.COL_TRACK < rect[3]
             and rect[2] - rect[0] > pixel.total_width / 2]
    assert len(joins) == 1
