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


@pytest.mark.parametrize("name, model", [("t5",  "sky130_fd_pr__nfet_01v8"),
                                         ("t6",  "sky130_fd_pr__pfet_01v8"),
                                         ("t4",  "sky130_fd_pr__nfet_01v8"),
                                         ("t1",  "sky130_fd_pr__nfet_g5v0d10v5"),
                                         ("ccl", "sky130_fd_pr__cap_mim_m3_2"),
                                         ("cn",  "sky130_fd_pr__pfet_g5v0d10v5"),
                                         ("rc",  "sky130_fd_pr__res_high_po_0p35")])
def test_wrong_model_refused(point, name, model):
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
    monkeypatch.setattr(layout.placement, "A21O_WELL_GAP", 0.69)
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


@pytest.mark.parametrize("name, key, value", [("t1", "nf", 10), ("t2", "l", 1.0), ("t2", "nf", 22),
                                              ("t3", "nf", 10), ("t3", "nf", 20), ("t4", "nf", 4),
                                              ("t7", "nf", 4), ("t5", "nf", 3), ("ccomp", "nf", 1),
                                              ("ccomp", "l", 5.775), ("t1", "w", 7.0)])
def test_other_design_points_draw(point, name, key, value, tmp_path):
    # The test holds the plan only; drc and lvs were run on the design point alone.
    changed = copy.deepcopy(point)
    changed["pixel"][name][key] = value
    pixel = layout.Pixel(changed)
    pixel.draw()
    t3 = pixel.dev["t3"].stripes(1)
    assert min(t3) + layout.ANODE_M4 / 2 <= pixel.anode_x <= max(t3) - layout.ANODE_M4 / 2
    assert pixel.vdda_x[1] < pixel.anode_x - layout.ANODE_M4 / 2
    assert pixel.dev["t4"].stripes(1)[0] >= min(t3)
    top = pixel.pas["ccl"].top_plate
    assert top.x0 <= pixel.cl_x[0] and pixel.cl_x[1] <= top.x1


# --------------------------------------------------------------------------
# CL node: rc, ccl and cn
# --------------------------------------------------------------------------

def test_passives_drawn_from_the_kit(point, tmp_path):
    layout.write_tcl(point, tmp_path / "a.tcl", gds=tmp_path / "out.gds")
    text = (tmp_path / "a.tcl").read_text()
    assert re.search(r"^device rc sky130_fd_pr__res_xhigh_po_0p35 \S+ \S+ l 0.71 guard 0", text, re.M)
    assert re.search(r"^mim ccl sky130_fd_pr__cap_mim_m3_1 h \S+ \S+ w 9.85 l 9.85$", text, re.M)
    side = point["pixel"]["cn"]["w"]
    assert re.search(rf"^device cn sky130_fd_pr__cap_mim_m3_1 \S+ \S+ w {side:g} l {side:g}$", text, re.M)


def test_mim_plates_keep_their_spacing(point):
    pixel = layout.Pixel(point)
    ccl, cn = pixel.pas["ccl"], pixel.pas["cn"]
    assert cn.m3.x0 - ccl.m3.x1 >= layout.MIM_PLATE_SPACE - 1e-9
    assert cn.m3.x0 - ccl.capm.x1 >= layout.MIM_CAPM_M3 - 1e-9
    assert pixel.height - max(ccl.m3.y1, cn.m3.y1) >= layout.EDGE_M3 - 1e-9
    assert ccl.strip.x1 < ccl.capm.x0 and cn.strip.x0 > cn.capm.x1


def test_rc_on_the_substrate_inside_the_ring(point):
    pixel = layout.Pixel(point)
    rc, t4 = pixel.pas["rc"], pixel.dev["t4"]
    assert rc.x - layout.RES_URPM_X - pixel.well_upper_x1 >= layout.RES_SPACE - 1e-9
    assert t4.x - rc.x - layout.RES_URPM_X >= layout.RES_SPACE - 1e-9
    assert rc.y + rc.half_h < pixel.ring_inner_top


@pytest.mark.parametrize("scale", [0.7, 0.5])
def test_rc_stays_in_the_row_beside_a_short_t1(point, scale):
    # 0.7 of t1's finger width is the t1_narrowed fault; rc would leave the row
    # at t1's middle, and at 0.7 and below its upper head would reach the
    # VSOURCE bus on t1's gate bar unless t1 is lifted in its row
    changed = copy.deepcopy(point)
    changed["pixel"]["t1"]["w"] = round(point["pixel"]["t1"]["w"] * scale, 2)
    pixel = layout.Pixel(changed)
    pixel.draw()
    rc = pixel.pas["rc"]
    assert rc.y - rc.half_h >= pixel.row1_top + layout.WELL_MV + layout.RES_SPACE - 1e-9
    assert rc.y + rc.half_h <= pixel.ring_inner_top - 0.5 + 1e-9
    bus = pixel.dev["t1"].gate_y - layout.BUS_M3 / 2
    assert rc.heads[1] + layout.PAD_M3 / 2 + layout.M3_SPACE <= bus + 1e-9


def test_rc_head_clears_the_vsource_bus_at_the_design_point(point):
    pixel = layout.Pixel(point)
    rc = pixel.pas["rc"]
    bus = pixel.dev["t1"].gate_y - layout.BUS_M3 / 2
    assert rc.heads[1] + layout.PAD_M3 / 2 + layout.M3_SPACE <= bus + 1e-9
    # the design point needs no lift: t1 sits ROW_GAP above the lower row
    assert pixel.dev["t1"].y == pytest.approx(pixel.row1_top + layout.ROW_GAP)


@pytest.mark.xfail(strict=True, reason="listed miss: with 7 or 8 fingers of t1 the VSS drop of ccl "
                                       "meets the node A riser, and the writer refuses the point")
@pytest.mark.parametrize("fingers", [7, 8])
def test_t1_with_fewer_fingers_draws(point, fingers):
    changed = copy.deepcopy(point)
    changed["pixel"]["t1"]["nf"] = fingers
    layout.Pixel(changed).draw()


@pytest.mark.parametrize("fingers", [6, 9, 10, 11])
def test_t1_at_other_finger_counts_draws(point, fingers):
    changed = copy.deepcopy(point)
    changed["pixel"]["t1"]["nf"] = fingers
    layout.Pixel(changed).draw()


def test_t1_too_wide_for_rc_refused(point):
    changed = copy.deepcopy(point)
    changed["pixel"]["t1"]["nf"] = 18
    with pytest.raises(layout.LayoutError, match="no room for rc"):
        layout.Pixel(changed)


def test_missing_passive_refused(point):
    changed = copy.deepcopy(point)
    del changed["pixel"]["cn"]
    with pytest.raises(layout.LayoutError, match="no pixel.cn"):
        layout.Pixel(changed)
