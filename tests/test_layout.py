# ==========================================================================
# test_layout.py : pixel layout writer against the design point
# ==========================================================================

import copy
import re
from pathlib import Path

import pytest

from scout_pixel import design, layout

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "design/led_pixel.toml")


def test_tcl_is_deterministic(point, tmp_path):
    first = layout.write_tcl(point, tmp_path / "a.tcl", gds=tmp_path / "out.gds")
    second = layout.write_tcl(copy.deepcopy(point), tmp_path / "b.tcl", gds=tmp_path / "out.gds")
    assert (tmp_path / "a.tcl").read_text() == (tmp_path / "b.tcl").read_text()
    assert (first.width, first.height) == (second.width, second.height)


def test_outline_within_area_budget(point):
    pixel = layout.Pixel(point)
    assert pixel.width * pixel.height <= 1200


def test_every_port_labelled_with_its_index(point, tmp_path):
    layout.write_tcl(point, tmp_path / "a.tcl", gds=tmp_path / "out.gds")
    text = (tmp_path / "a.tcl").read_text()
    for index, name in enumerate(layout.PORTS, start=1):
        assert re.search(rf"^pin {name} m\d( \S+){{4}} {index}$", text, re.M), name
    assert re.search(r"^pin CTRL m2( \S+){4}$", text, re.M)


def test_logic_cell_is_placed_from_the_kit(point, tmp_path):
    layout.write_tcl(point, tmp_path / "a.tcl", gds=tmp_path / "out.gds")
    text = (tmp_path / "a.tcl").read_text()
    assert "addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag" in text
    assert re.search(r"^place sky130_fd_sc_hd__a21o_2 U1 ", text, re.M)


def test_ring_sides_close(point):
    sides = layout.Pixel(point).ring_sides()
    bottom, top, left, right = (sides[name] for name in ("bottom", "top", "left", "right"))
    for side in (left, right):
        assert side.y0 <= bottom.y0 and side.y1 >= top.y1
    assert left.x0 <= bottom.x0 and right.x1 >= bottom.x1


def test_anode_devices_inside_logic_outside_the_ring(point):
    pixel = layout.Pixel(point)
    sides = pixel.ring_sides()
    inner = (sides["left"].x1, sides["bottom"].y1, sides["right"].x0, sides["top"].y0)
    for name in ("t2", "t3", "t4", "t7"):
        device = pixel.dev[name]
        assert inner[0] < device.x and device.right < inner[2], name
        assert inner[1] < device.y and device.top < inner[3], name
    for name in ("t5", "t6"):
        assert pixel.dev[name].y > inner[3], name
    assert pixel.ay - layout.A21O_WIDTH > inner[3]


@pytest.mark.parametrize("name, model", [("t5", "sky130_fd_pr__nfet_01v8"),
                                         ("t6", "sky130_fd_pr__pfet_01v8"),
                                         ("t4", "sky130_fd_pr__nfet_01v8"),
                                         ("t1", "sky130_fd_pr__nfet_g5v0d10v5")])
def test_wrong_device_type_refused(point, name, model):
    changed = copy.deepcopy(point)
    changed["pixel"][name]["model"] = model
    with pytest.raises(layout.LayoutError, match=name):
        layout.Pixel(changed)


def test_unknown_model_refused(point):
    changed = copy.deepcopy(point)
    changed["pixel"]["t2"]["model"] = "sky130_fd_pr__pfet_01v8_lvt"
    with pytest.raises(layout.LayoutError, match="no generator rule"):
        layout.Pixel(changed)


def test_a21o_well_spacing_guarded(point, monkeypatch):
    monkeypatch.setattr(layout, "A21O_WELL_GAP", 0.69)
    with pytest.raises(layout.LayoutError, match="2 um"):
        layout.Pixel(point)


def test_magic_needs_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(layout.LayoutError, match="PDK_ROOT"):
        layout.run_magic(tmp_path / "a.tcl", tmp_path / "a.gds")


# --------------------------------------------------------------------------
# led_bias
# --------------------------------------------------------------------------

def test_bias_tcl_is_deterministic_and_labelled(point, tmp_path):
    from scout_pixel import layout_bias
    layout_bias.write_tcl(point, tmp_path / "a.tcl", gds=tmp_path / "out.gds")
    layout_bias.write_tcl(copy.deepcopy(point), tmp_path / "b.tcl", gds=tmp_path / "out.gds")
    text = (tmp_path / "a.tcl").read_text()
    assert text == (tmp_path / "b.tcl").read_text()
    for index, name in enumerate(layout_bias.PORTS, start=1):
        assert re.search(rf"^pin {name} m3( \S+){{4}} {index}$", text, re.M), name


def test_bias_draws_every_finger(point):
    from scout_pixel import layout_bias
    bias = layout_bias.Bias(point)
    drawn = {}
    for row in bias.rows:
        for device, _, _ in row["parts"]:
            name = device.name.rsplit("_", 1)[0]
            drawn[name] = drawn.get(name, 0) + device.nf
    for name in design.BIAS_DEVICES:
        entry = point["bias"][name]
        assert drawn[name] == entry["copies"] * entry["nf"], name


def test_other_logic_cell_refused(point):
    changed = copy.deepcopy(point)
    changed["pixel"]["logic"]["cell"] = "sky130_fd_sc_hd__a21o_1"
    with pytest.raises(layout.LayoutError, match="a21o_2 only"):
        layout.Pixel(changed)


@pytest.mark.parametrize("name, key, value", [("t1", "nf", 18), ("t1", "nf", 30), ("t2", "l", 1.0),
                                              ("t3", "nf", 10), ("t3", "nf", 20), ("t4", "nf", 4),
                                              ("t7", "nf", 4), ("t5", "nf", 3), ("ccomp", "nf", 1),
                                              ("ccomp", "l", 5.775)])
def test_other_design_points_draw(point, name, key, value, tmp_path):
    # Each point passed drc and lvs in a scratch run of this writer; the test holds the plan only.
    changed = copy.deepcopy(point)
    changed["pixel"][name][key] = value
    pixel = layout.Pixel(changed)
    pixel.draw()
    t3 = pixel.dev["t3"].stripes(1)
    assert min(t3) + layout.ANODE_M4 / 2 <= pixel.anode_x <= max(t3) - layout.ANODE_M4 / 2
    assert pixel.vdda_x[1] < pixel.anode_x - layout.ANODE_M4 / 2
    assert pixel.dev["t4"].stripes(1)[0] >= min(t3)
