# ==========================================================================
# test_sizing.py : model sections, batch runs, cost and characterisation
# ==========================================================================

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from scout_pixel import batch, characterise, design, equations, refine, spice, sweep, waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
KIT = CASES / "kit/models.lib.spice"


# --------------------------------------------------------------------------
# Library sections
# --------------------------------------------------------------------------

def test_section_follows_includes():
    lines = spice.section(KIT, "tt")
    assert lines == [".param corner_factor=1",
                     f".include {(KIT.parent / 'fet_tt.spice').resolve()}",
                     f".include {(KIT.parent / 'res_nom.spice').resolve()}",
                     f".include {(KIT.parent / 'rescap/typical.spice').resolve()}"]


def test_section_follows_lib_lines():
    lines = spice.section(KIT, "nested")
    assert lines[0] == ".param inner_factor=2"
    assert lines[1].endswith("sub/inner.spice")
    assert lines[2].endswith("fet_tt.spice")


@pytest.mark.parametrize("name, message", [("none", "no section none"), ("open", "no .endl")])
def test_section_missing_or_open_fails(name, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.section(KIT, name)


def test_section_missing_include_fails(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".lib tt\n.include gone.spice\n.endl tt\n")
    with pytest.raises(spice.SpiceError, match="no file"):
        spice.section(library, "tt")


def test_section_unexpected_line_fails(tmp_path):
    library = tmp_path / "lib.spice"
    library.write_text(".lib tt\nr1 a b 1k\n.endl tt\n")
    with pytest.raises(spice.SpiceError, match="unexpected line"):
        spice.section(library, "tt")


def test_missing_library_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.section(tmp_path / "none.spice", "tt")


def test_rescap_lines_come_from_their_section():
    lines = spice.corner_lines("ss", "high", "high", KIT)
    assert [Path(line.split()[1]).name for line in lines[1:]] == [
        "fet_ss.spice", "res_high.spice", "high.spice"]


def test_rescap_must_be_high_or_low():
    with pytest.raises(spice.SpiceError, match="high or low"):
        spice.corner_lines("ss", "high", "nominal", KIT)


def test_kit_corner_matches_its_sections():
    # ss devices with the resistors and capacitors of hh, as the limits ask
    lines = spice.corner_lines("ss", "high", "high")
    names = [Path(line.split()[1]).name for line in lines if line.startswith(".include")]
    assert "parameters_fet_ss.spice" in names and "parameters_res_high.spice" in names
    assert "res_high__cap_high.spice" in names and "parameters_fet_tt.spice" not in names


def test_corners_from_limits():
    found = spice.corners(ROOT / spice.LIMITS)
    assert found["ss_cold"].params == {"vcore": 1.71} and found["ss_cold"].res == "high"
    assert found["ff_hot"].temp == 85 and found["tt"].vdd == 3.3


@pytest.mark.parametrize("text, message", [("[[corner]\n", "not TOML"),
                                           ("kind = 'analog'\n", "no corner"),
                                           ("[[corner]]\nname = 'tt'\n", "unreadable corner")])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(path)


def test_header_adds_the_cells(tmp_path):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt sky130_fd_sc_hd__a21o_2 a b\n.ends\n")
    lines = spice.header(corner, KIT, cells).splitlines()
    assert lines[-1] == f".include {cells}"
    assert ".temp 27" in lines and ".param vcore=1.8" in lines


def test_header_without_cells_fails(tmp_path):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    with pytest.raises(spice.SpiceError, match="no standard-cell netlist"):
        spice.header(corner, KIT, tmp_path / "none.spice")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.corner_lines("tt")


def test_missing_cell_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(spice.SpiceError, match="no complete subckt"):
        spice.cell_subckt("sky130_fd_sc_hd__a21o_2", library)


# --------------------------------------------------------------------------
# Settle measures
# --------------------------------------------------------------------------

def settle_case(peak=1.2, late=1.0):
    time = np.linspace(0, 25e-9, 2501)
    ctrl = np.where(time < 10e-9, 1.8, 0.0)
    current = np.zeros_like(time)
    current[time >= 10e-9] = late
    current[(time >= 11e-9) & (time < 12e-9)] = peak
    current[(time >= 14e-9) & (time < 14.5e-9)] = 0.93
    node_a = 2.8 + 0.2 * (current > 1.0)
    return time, current, ctrl, node_a


def test_settle_figures_against_hand_values():
    time, current, ctrl, node_a = settle_case()
    found = batch.settle_figures(time, current, ctrl, node_a, 1.0, 1.8)
    # window from 13 ns: the 0.93 dip is the largest error; the peak at 11 ns is overshoot
    assert found["err_3ns_pct"] == pytest.approx(7.0, abs=1e-6)
    assert found["overshoot_pct"] == pytest.approx(20.0, abs=1e-6)
    assert found["a_peak_v"] == pytest.approx(3.0)
    assert found["ctrl_fall_ns"] == pytest.approx(9.995, abs=1e-3)


def test_overshoot_is_zero_when_never_above():
    time, current, ctrl, node_a = settle_case(peak=0.5)
    assert batch.settle_figures(time, current, ctrl, node_a, 1.0, 1.8)["overshoot_pct"] == 0.0


def test_error_reads_the_window_start():
    time, current, ctrl, node_a = settle_case(peak=1.0)
    current = current.copy()
    current[(time > 12.99e-9) & (time < 13.02e-9)] = 0.8
    assert batch.settle_figures(time, current, ctrl, node_a, 1.0, 1.8)["err_3ns_pct"] == \
        pytest.approx(20.0, abs=1e-6)


def test_settle_without_ctrl_edge_fails():
    time, current, _, node_a = settle_case()
    with pytest.raises(waves.MeasureError, match="no fall"):
        batch.settle_figures(time, current, np.full_like(time, 1.8), node_a, 1.0, 1.8)


def test_settle_window_past_the_run_fails():
    time, current, ctrl, node_a = settle_case()
    with pytest.raises(waves.MeasureError, match="before"):
        batch.settle_figures(time, current, ctrl, node_a, 1.0, 1.8, settle=20e-9)


def test_settle_needs_a_final_current():
    time, current, ctrl, node_a = settle_case()
    with pytest.raises(waves.MeasureError, match="positive"):
        batch.settle_figures(time, current, ctrl, node_a, 0.0, 1.8)


# --------------------------------------------------------------------------
# Netlists of a batch
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / equations.FIRST_SIZES)


def test_merge_keeps_distinct_devices_apart():
    text = "\n".join([
        ".subckt c a b",
        "Xt1_0 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5",
        "Xt1_1 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5",
        "Xt2_0 D G A S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5",
        "Xt1_2 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5",
        "Xt1_3 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.6",
        "XU1 A B C sky130_fd_sc_hd__a21o_2",
        ".ends"])
    assert batch.merge_parallel(text).splitlines() == [
        ".subckt c a b",
        "Xt1_0 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=3",
        "Xt2_0 D G A S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5",
        "Xt1_3 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.6",
        "XU1 A B C sky130_fd_sc_hd__a21o_2",
        ".ends"]


def test_diffusion_against_hand_values():
    text = "\n".join(["Xt3_0 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w={t3_w} l=0.5",
                      "Xt4_0 ANODE CTRL VOFF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5",
                      "Xq_0 A B C D sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1",
                      "XU1 ROW_PREV COL ROW VSS VSS VCORE VCORE CTRL sky130_fd_sc_hd__a21o_2"])
    assert batch.with_diffusion(text, 0.145).splitlines() == [
        "Xt3_0 ANODE VSS D VDDA sky130_fd_pr__pfet_g5v0d10v5 w={t3_w} l=0.5"
        " ad={t3_w*0.145} as={t3_w*0.145} pd={t3_w+0.29} ps={t3_w+0.29}",
        "Xt4_0 ANODE CTRL VOFF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5"
        " ad={5.0*0.145} as={5.0*0.145} pd={5.0+0.29} ps={5.0+0.29}",
        "Xq_0 A B C D sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1",
        "XU1 ROW_PREV COL ROW VSS VSS VCORE VCORE CTRL sky130_fd_sc_hd__a21o_2"]


def test_diffusion_extension_matches_the_extraction():
    # a 10 um finger of the layout writer's drawing extracts ad = 1.45 um2, pd = 10.29 um
    line = batch.with_diffusion("Xt1_0 A G S S sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5")
    assert "ad={10*0.145}" in line and "pd={10+0.29}" in line


def test_merged_pixel_counts_every_finger(point):
    text = batch.cells(point, batch.VARIABLES)
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        for name in ("t1", "rep1"):
            if fields and fields[0].startswith(f"X{name}"):
                counts[name] = int(re.search(r"\bm=(\d+)", line).group(1))
    assert counts == {"t1": point["pixel"]["t1"]["nf"],
                      "rep1": point["bias"]["rep1"]["nf"] * point["bias"]["rep1"]["copies"]}


def test_replicas_follow_t1_and_t2(point):
    shaped = batch.parametric(point, ["t1_w", "t2_l"])
    assert shaped["bias"]["rep1"]["w"] == "{t1_w}" and shaped["bias"]["rep2"]["l"] == "{t2_l}"
    chosen = batch.apply(point, {"t1_w": 7.5, "t2_l": 0.8})
    assert chosen["bias"]["rep1"]["w"] == 7.5 and chosen["bias"]["rep2"]["l"] == 0.8
    assert chosen["bias"]["rep1"]["nf"] == point["bias"]["rep1"]["nf"]


def test_neutraliser_against_hand_figure():
    # 1.543 x 0.216 fF/um x 180 um = 60 fF; sqrt(60 / 2) - 0.15 = 5.327 um
    assert equations.neutraliser_ff(180.0) == pytest.approx(60.0)
    assert equations.neutraliser_side(180.0) == 5.33
    assert equations.neutraliser_side(90.0) == pytest.approx(math.sqrt(15.0) - 0.15, abs=0.005)


def test_cn_follows_t2_width(point):
    chosen = batch.apply(point, {"t2_w": 8.0})
    side = equations.neutraliser_side(8.0 * point["pixel"]["t2"]["nf"])
    assert chosen["pixel"]["cn"]["w"] == chosen["pixel"]["cn"]["l"] == side
    assert batch.apply(point, {"t3_w": 8.0})["pixel"]["cn"] == point["pixel"]["cn"]


def test_cn_expression_matches_the_formula(point):
    shaped = batch.parametric(point, ["t2_w"])
    expression = shaped["pixel"]["cn"]["w"].strip("{}")
    value = eval(expression, {"sqrt": math.sqrt, "t2_w": 7.5})
    assert value == pytest.approx(equations.neutraliser_side(7.5 * point["pixel"]["t2"]["nf"]),
                                  abs=0.005)


def test_iref_is_a_deck_parameter(point):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    start = batch.start_values(point, batch.VARIABLES)
    deck = batch.render(point, corner, [dict(start, iref_ua=401.5)])
    assert "{iref_ua*1e-6}" in deck and "alterparam iref_ua = 401.5\n" in deck
    assert "alter iref dc = 401.5u" in deck


def test_refinement_keeps_t1_within_the_remedy(point):
    # 12 fingers of at most 10 um: t1's gate-drain capacitance never grows
    assert refine.BOUNDS["t1_w"][1] <= 10.0 and point["pixel"]["t1"]["nf"] == 12
    assert all(path[-1] != "nf" for path in batch.VARIABLES.values())


@pytest.mark.parametrize("first, second", [("alone", "edge"), ("edge", "alone")])
def test_worse_case_takes_each_figure_from_either_case(first, second):
    figures = {"alone": {"err_3ns_pct": 3.0, "overshoot_pct": 5.0, "a_peak_v": 3.0, "ctrl_fall_ns": 10.3},
               "edge": {"err_3ns_pct": 4.0, "overshoot_pct": 1.0, "a_peak_v": 3.1, "ctrl_fall_ns": 10.4}}
    found = batch.worse_case(figures["alone"], figures["edge"])
    assert found["err_3ns_pct"] == 4.0 and found["overshoot_pct"] == 5.0 and found["a_peak_v"] == 3.1
    assert found["edge_err_3ns_pct"] == 4.0
    assert batch.worse_case(figures[first], figures[second])["err_3ns_pct"] == 4.0


def test_unknown_variable_fails(point):
    with pytest.raises(batch.BatchError, match="no variable"):
        batch.parametric(point, ["t9_w"])


def test_deck_steps_candidates_with_alterparam(point):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    start = batch.start_values(point, batch.VARIABLES)
    deck = batch.render(point, corner, [start, dict(start, ccomp_l=9.0)])
    # one reset for the candidate and one for its row edge
    assert deck.count("\nreset\n") == 4 and "alterparam ccomp_l = 9\n" in deck
    assert ".lib " not in deck and deck.count(".include ") >= 10


def candidate_log(index, drop=None, extra=""):
    names = [name for name in batch.FIGURES if name != drop]
    return "\n".join([f"candidate = {index}"] + [f"{name} = 1.0" for name in names]
                     + [extra, f"done = {index}"])


def test_candidate_without_figure_fails(tmp_path):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    parts = batch.split_log(candidate_log(0, drop="t2_vsd_droop"), 1)
    assert "t2_vsd_droop" in batch.read_candidate(parts[0], tmp_path, 0, corner).failure


def test_candidate_with_error_line_fails(tmp_path):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    parts = batch.split_log(candidate_log(0, extra="doAnalyses: TRAN:  Timestep too small"), 1)
    assert "Timestep too small" in batch.read_candidate(parts[0], tmp_path, 0, corner).failure


def test_candidate_cut_short_fails(tmp_path):
    corner = spice.corners(ROOT / spice.LIMITS)["tt"]
    parts = batch.split_log(candidate_log(0) + "\ncandidate = 1\nion_near_ua = 3", 2)
    assert batch.read_candidate(parts[1], tmp_path, 1, corner).failure.startswith("run stopped")
    assert batch.read_candidate(None, tmp_path, 2, corner).failure == "no output"


# --------------------------------------------------------------------------
# Rows and cost
# --------------------------------------------------------------------------

def held_figures():
    # an extracted spread of 391.3 to 371.9 uA, centred on 381.6 uA
    return {"ion_near_ua": 405.0, "ion_far_ua": 385.0, "err_3ns_pct": 5.0,
            "overshoot_pct": 5.0, "kick_room_v": 0.1, "t2_room_droop_v": 0.1,
            "t1_vsg": 1.2, "t1_vth": 0.9}


def corner_figures(**changes):
    figures = {name: held_figures() for name in refine.CORNERS + refine.CROSSINGS}
    for key, value in changes.items():
        corner, name = key.split("__")
        figures[corner] = dict(figures[corner], **{name: value})
    return figures


def test_held_candidate_costs_its_area(point):
    off_centre = refine.CENTRE_WEIGHT * refine.centring(corner_figures())
    assert off_centre < 0.005
    assert refine.cost(point, corner_figures(), refine.area(point)) == \
        pytest.approx(1.0 + refine.GATE_WEIGHT + off_centre)


LOW_ION = equations.ION_MIN_UA * (1 + refine.ION_MARGIN_PCT / 100)
HIGH_ION = equations.ION_MAX_UA * (1 - refine.ION_MARGIN_PCT / 100)
BAR = refine.SETTLE_LIMIT - refine.SETTLE_MARGIN
KEEP = 1 - refine.WIRING_LOSS_PCT / 100


@pytest.mark.parametrize("key, inside, past", [
    ("ss_cold__err_3ns_pct", BAR - 0.01, BAR + 0.01),
    ("ff_hot__overshoot_pct", BAR - 0.01, BAR + 0.01),
    ("tt__ion_far_ua", LOW_ION / KEEP + 0.01, LOW_ION / KEEP - 0.01),
    ("ff_hot__ion_near_ua", HIGH_ION / KEEP - 0.01, HIGH_ION / KEEP + 0.01),
    ("tt__kick_room_v", refine.KICK_MARGIN_V + 1e-4, refine.KICK_MARGIN_V - 1e-4),
    ("ss_cold__t2_room_droop_v", refine.T2_MARGIN_V + 1e-4, refine.T2_MARGIN_V - 1e-4),
])
def test_margin_just_past_costs_more_than_any_area(point, key, inside, past):
    reference = refine.area(point)
    assert refine.cost(point, corner_figures(**{key: inside}), reference) < 1.2
    assert refine.cost(point, corner_figures(**{key: past}), reference) > 2.1


@pytest.mark.parametrize("key, inside, past", [
    ("ff_hot_rclow_3135_1710__err_3ns_pct", BAR - 0.01, BAR + 0.01),
    ("ss_cold_rchigh_3300_1890__overshoot_pct", BAR - 0.01, BAR + 0.01),
])
def test_crossing_settle_rows_cost_like_a_corner(point, key, inside, past):
    reference = refine.area(point)
    assert refine.cost(point, corner_figures(**{key: inside}), reference) < 1.2
    assert refine.cost(point, corner_figures(**{key: past}), reference) > 2.1


@pytest.mark.parametrize("key, value", [
    ("ff_hot_rclow_3135_1710__kick_room_v", 0.0),
    ("ss_cold_rchigh_3300_1890__t2_room_droop_v", 0.0),
    ("ff_hot_rclow_3135_1710__ion_far_ua", 300.0),
])
def test_crossings_hold_only_the_settle_rows(point, key, value):
    figures = corner_figures(**{key: value})
    table = refine.margins(point, figures)
    for crossing in refine.CROSSINGS:
        assert set(table[crossing]) == set(refine.CROSSING_ROWS)
    assert refine.cost(point, figures, refine.area(point)) < 1.2


def test_crossings_leave_the_centring_out():
    figures = {"tt": {"ion_near_ua": 400.0, "ion_far_ua": 390.0},
               refine.CROSSINGS[0]: {"ion_near_ua": 300.0, "ion_far_ua": 300.0}}
    alone = {"tt": figures["tt"]}
    assert refine.centring(figures) == refine.centring(alone)


def test_corner_set_adds_the_crossings_with_their_supplies():
    corners = refine.corner_set()
    assert [corner.name for corner in corners] == list(refine.CORNERS + refine.CROSSINGS)
    under, over = corners[3], corners[4]
    assert (under.process, under.temp, under.res, under.cap, under.vdd, under.params["vcore"]) == \
        ("ff", 85, "low", "low", 3.135, 1.71)
    assert (over.process, over.temp, over.res, over.cap, over.vdd, over.params["vcore"]) == \
        ("ss", -40, "high", "high", 3.3, 1.89)


def test_corner_set_without_a_crossing_fails(monkeypatch):
    monkeypatch.setattr(refine, "CROSSINGS", ("nokit_hot_rclow_3135_1710",))
    with pytest.raises(refine.RefineError, match="no crossing nokit_hot"):
        refine.corner_set()


@pytest.mark.parametrize("near, far", [(400.0, LOW_ION - 1), (LOW_ION - 1, 400.0)])
def test_ion_margin_takes_the_worse_pixel_in_both_orders(near, far):
    figures = {"ion_near_ua": near / KEEP, "ion_far_ua": far / KEEP}
    assert refine._ion_margin(figures) == pytest.approx(-1.0)


def test_ion_margin_counts_the_wiring():
    # 3.4 % below 365 uA on the schematic is 352.59 uA, just past 352.51 uA
    figures = {"ion_near_ua": 400.0, "ion_far_ua": 365.0}
    assert refine.extracted_ion(figures)[1] == pytest.approx(352.59)
    assert refine._ion_margin(figures) == pytest.approx(352.59 - LOW_ION, abs=1e-6)
    assert refine._ion_margin(dict(figures, ion_far_ua=364.9)) < 0


@pytest.mark.parametrize("low, high", [(350.0, 410.0), (410.0, 350.0)])
def test_centring_against_hand_figure(low, high):
    # extracted spread 338.1 to 396.06 uA, middle 367.08 uA, 16.92 / 38.4 off
    figures = {"tt": {"ion_near_ua": high, "ion_far_ua": low},
               "ff_hot": {"ion_near_ua": low, "ion_far_ua": low}}
    middle = (350.0 + 410.0) / 2 * KEEP
    assert refine.centring(figures) == pytest.approx((384.0 - middle) / 38.4)


def test_mismatch_margin_against_hand_figure(point):
    # (2/0.3 V) x 12 mV um x sqrt(1 + 1/24) / 1.5 % gives 29.63 um2 at 0.3 V
    # overdrive beside the generator's 24 copies
    t1 = {"w": 2.962963, "l": 1.0, "nf": 10}
    figures = {"t1_vsg": 1.2, "t1_vth": 0.9}
    assert refine.mismatch_margin(figures, t1) == pytest.approx(0.0, abs=1e-4)
    assert refine.mismatch_margin(figures, dict(t1, l=0.99)) < 0
    assert refine.mismatch_margin(figures, dict(t1, l=1.01)) > 0


def test_area_row_against_the_limit():
    assert refine.area_margin(1199.9) > 0 and refine.area_margin(1200.1) < 0


def test_first_sizes_are_drawn_within_the_area(point):
    found, reason = refine.drawn(point)
    assert reason is None and 1000.0 < found < refine.AREA_LIMIT


def test_undrawable_point_names_its_reason(point):
    # a t1 longer than t2 leaves no room for rc beside the t1 well
    longer = batch.apply(point, {"t1_l": 0.6})
    found, reason = refine.drawn(longer)
    assert found is None and "rc" in reason
    with pytest.raises(refine.RefineError, match="cannot place"):
        refine.area(longer)


class LineEvaluator:
    # held below 10.8 um, cost falling with the length
    chosen_cost = 1.5
    line = 0

    def evaluate(self, candidates, label):
        return [(1.0 + item["ccomp_l"] / 100, item["ccomp_l"] >= 10.8, None) for item in candidates]


def test_ccomp_line_takes_the_least_held_length():
    found = refine.shorten_ccomp(LineEvaluator(), {"ccomp_l": 11.05, "t1_w": 8.5}, 5.4)
    assert found == {"ccomp_l": 10.8, "t1_w": 8.5}


def test_ccomp_line_keeps_the_point_when_nothing_shorter_holds():
    evaluator = LineEvaluator()
    evaluator.chosen_cost = 1.0
    assert refine.shorten_ccomp(evaluator, {"ccomp_l": 11.05}, 5.4) == {"ccomp_l": 11.05}
    assert refine.shorten_ccomp(LineEvaluator(), {"ccomp_l": 10.8}, 10.8) == {"ccomp_l": 10.8}


def test_drawable_rounds_to_the_grid():
    assert refine.drawable({"t1_w": 7.3261, "ccomp_l": 11.024}) == {"t1_w": 7.35, "ccomp_l": 11.0}


def test_grid_neighbours_cover_floor_and_ceiling():
    found = refine.grid_neighbours({"t1_w": 6.236, "ccomp_l": 8.8, "t3_w": 4.381, "iref_ua": 391.26})
    assert len(found) == 4
    assert {item["iref_ua"] for item in found} == {391.3}
    assert {item["t1_w"] for item in found} == {6.2, 6.25}
    assert {item["t3_w"] for item in found} == {4.35, 4.4}
    assert {item["ccomp_l"] for item in found} == {8.8}


def test_ccomp_bounds_against_hand_figure(point):
    data = characterise.load(ROOT / characterise.RESULT)
    low, high = refine.ccomp_bounds(point, data)
    per_um = characterise.accumulation_ff_um2(data) * 20.0
    # 0.5 x 607 fF and 1.3 x 671 fF over about 56 fF a micrometre
    assert low * per_um == pytest.approx(0.5 * 607.1, rel=0.01)
    assert high * per_um == pytest.approx(1.3 * 670.8, rel=0.01)


# --------------------------------------------------------------------------
# Refinement record
# --------------------------------------------------------------------------

def record_case():
    return json.loads((CASES / "refine_record.json").read_text())


def test_record_case_reads():
    data = refine.load_record(CASES / "refine_record.json")
    assert data["seed"] == refine.SEED


def test_missing_record_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="no refinement record"):
        refine.load_record(tmp_path / "none.json")


@pytest.mark.parametrize("change, message", [
    (lambda data: "{" + json.dumps(data)[:40], "not JSON"),
    (lambda data: json.dumps(dict(data, generated_by="hand")), "not written by"),
    (lambda data: json.dumps({k: v for k, v in data.items() if k != "margins"}), "no margins"),
    (lambda data: json.dumps(dict(data, candidates=0)), "whole number"),
    (lambda data: json.dumps(dict(data, seed=1.5)), "whole number"),
])
def test_garbled_record_fails(tmp_path, change, message):
    path = tmp_path / "record.json"
    path.write_text(change(record_case()))
    with pytest.raises(refine.RefineError, match=message):
        refine.load_record(path)


def test_agreement_names_a_changed_size(point):
    data = record_case()
    chosen = batch.apply(point, {name: data["variables"][name]["chosen"] for name in refine.NAMES})
    assert refine.agreement(chosen, data) == []
    moved = batch.apply(chosen, {"t2_w": data["variables"]["t2_w"]["chosen"] + 0.05})
    found = refine.agreement(moved, data)
    assert any(item.startswith("t2.w") for item in found)
    assert any(item.startswith("rep2.w") for item in found)


def test_agreement_names_a_changed_current(point):
    data = record_case()
    chosen = batch.apply(point, {name: data["variables"][name]["chosen"] for name in refine.NAMES})
    moved = batch.apply(chosen, {"iref_ua": data["variables"]["iref_ua"]["chosen"] + 0.1})
    assert [item for item in refine.agreement(moved, data) if item.startswith("iref_ua")]


def test_agreement_names_an_unreadable_margin(point):
    data = record_case()
    data["margins"]["tt"]["settling"] = "n/a"
    chosen = batch.apply(point, {name: data["variables"][name]["chosen"] for name in refine.NAMES})
    assert refine.agreement(chosen, data) == ["margin settling at tt is unreadable"]


# --------------------------------------------------------------------------
# Characterisation
# --------------------------------------------------------------------------

def characterise_log(drop=None, capacitance=650.0):
    lines = []
    for index, bias in enumerate(characterise.SWING):
        lines += [f"cv_v_{index} = {bias}", f"cv_ff_{index} = {capacitance}"]
    for device in ("t1", "t2"):
        lines += [f"{device}_{name} = 0.2" for name in characterise.DEVICE_FIGURES]
    lines += ["t1_cgd_ff = 55.0", "t2_cgd_ff = 38.0", "cn_ff = 60.0", "done = 1"]
    return "\n".join(line for line in lines if not (drop and line.startswith(drop + " ")))


def test_characterise_log_reads():
    found = characterise.read(characterise_log(), "tt")
    assert found["t1"]["cgd_ff"] == 55.0 and len(found["ccomp"]["c_ff"]) == len(characterise.SWING)


@pytest.mark.parametrize("drop", ["cv_ff_3", "t2_vdsat", "t1_cgd_ff", "t2_cgd_ff", "cn_ff", "done"])
def test_characterise_log_missing_figure_fails(drop):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read(characterise_log(drop=drop), "tt")


def test_characterise_log_garbled_fails():
    with pytest.raises(characterise.CharacteriseError, match="unreadable"):
        characterise.read(characterise_log().replace("t1_vth = 0.2", "t1_vth = 0.2.1"), "tt")


def test_characterise_negative_capacitance_fails():
    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        characterise.read(characterise_log(capacitance=-1.0), "tt")


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no characterisation"):
        characterise.load(tmp_path / "none.json")


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:50], "not JSON"),
    (lambda text: text.replace(characterise.GENERATOR, "hand"), "not written by"),
    (lambda text: text.replace('"ss_cold"', '"ss_hot"'), "must hold the corners"),
    (lambda text: text.replace('"cgd_ff"', '"cgd"'), "lacks"),
])
def test_garbled_characterisation_fails(tmp_path, change, message):
    path = tmp_path / "characterise.json"
    path.write_text(change((ROOT / characterise.RESULT).read_text()))
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.load(path)


# Hand figures from the kit's phv_model cards (models_fet.spice): toxe
# 11.75 nm, cgdo 1.94171e-10 F/m. Oxide capacitance 3.9 x 8.854e-12 /
# 11.75e-9 = 2.939 fF/um2.
COX_FF_UM2 = 3.9 * 8.854e-12 / 11.75e-9 * 1e3
CGDO_FF_UM = 1.94171e-10 * 1e9


@pytest.fixture(scope="module")
def characterised():
    return characterise.load(ROOT / characterise.RESULT)


@pytest.mark.parametrize("corner", characterise.CORNERS)
def test_accumulation_cap_against_cox_w_l(characterised, corner):
    ccomp = characterised["devices"]["ccomp"]
    hand = COX_FF_UM2 * ccomp["w"] * ccomp["l"] * ccomp["nf"]
    values = characterised["corners"][corner]["ccomp"]["c_ff"]
    assert 0.9 * hand < min(values) <= max(values) < 1.05 * hand


def test_t1_cgd_against_overlap(characterised):
    t1 = characterised["devices"]["t1"]
    hand = CGDO_FF_UM * t1["w"] * t1["nf"]
    assert characterised["corners"]["tt"]["t1"]["cgd_ff"] == pytest.approx(hand, rel=0.2)


def test_t2_cgd_against_the_neutraliser_overlap(characterised):
    # the equations' 0.216 fF/um, cgdo with cgdl and the fringe
    t2 = characterised["devices"]["t2"]
    hand = equations.T2_OVERLAP_FF_UM * t2["w"] * t2["nf"]
    assert characterised["corners"]["tt"]["t2"]["cgd_ff"] == pytest.approx(hand, rel=0.1)


def test_cn_against_mim_area(characterised):
    # 2 fF/um2 over the drawn side plus 0.15 um at the nominal cap corner
    cn = characterised["devices"]["cn"]
    hand = 2.0 * (cn["w"] + 0.15) * (cn["l"] + 0.15)
    assert characterised["corners"]["tt"]["cn"]["c_ff"] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("device, law", [("t1", equations.PFET_T1), ("t2", equations.PFET_T2)])
def test_saturation_voltage_against_square_law(characterised, device, law):
    entry = characterised["devices"][device]
    hand = law.overdrive(characterised["current_ua"] * 1e-6,
                         entry["w"] * entry["nf"] / entry["l"])
    measured = characterised["corners"]["tt"][device]["vdsat"]
    assert 0.65 * hand < measured < 1.35 * hand


def test_characterised_sizes_are_the_first_sizes(characterised, point):
    assert characterised["devices"] == characterise.sizes(point)


# --------------------------------------------------------------------------
# Sweep
# --------------------------------------------------------------------------

def sweep_rows(values):
    return [{"ccomp_l": length, "ion_ua": 395.0, "err_3ns_pct": err, "overshoot_pct": over}
            for length, (err, over) in values]


def test_sweep_log_reads():
    log = "\n".join(["sweep: ccomp_l 9 ion_ua 395.1 err_3ns_pct 12.5 overshoot_pct 0",
                     "sweep: ccomp_l 9.25 ion_ua 395.1 err_3ns_pct 7.5 overshoot_pct 0.25",
                     "sweep: done"])
    rows = sweep.read(log, [9.0, 9.25])
    assert rows[1] == {"ccomp_l": 9.25, "ion_ua": 395.1, "err_3ns_pct": 7.5, "overshoot_pct": 0.25}


@pytest.mark.parametrize("log, message", [
    ("sweep: ccomp_l 9 ion_ua 395.1 err_3ns_pct 12.5 overshoot_pct 0\n", "did not finish"),
    ("sweep: ccomp_l 9 ion_ua 395.1 err_3ns_pct\nsweep: done\n", "unreadable"),
    ("sweep: ccomp_l 9 ion_ua 395.1 err_3ns_pct nan overshoot_pct 0\nsweep: done\n", "not a number"),
    ("sweep: done\n", "expected"),
])
def test_garbled_sweep_log_fails(log, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.read(log, [9.0])


def test_sweep_best_is_the_least_length_holding_every_corner():
    values = [9.0, 9.25, 9.5, 9.75]
    bar = sweep.limit()
    by_corner = {
        "tt":      sweep_rows(zip(values, [(12, 0), (bar - 0.1, 0), (4, 1), (3, 3)])),
        "ss_cold": sweep_rows(zip(values, [(20, 0), (bar + 0.1, 0), (bar, 0), (5, 2)])),
    }
    assert sweep.best_point(values, by_corner) == 9.5
    by_corner["tt"], by_corner["ss_cold"] = by_corner["ss_cold"], by_corner["tt"]
    assert sweep.best_point(values, by_corner) == 9.5
    assert sweep.centred_point(values, by_corner) == 9.75


def test_sweep_best_counts_overshoot():
    values = [9.0, 9.25]
    bar = sweep.limit()
    by_corner = {"ff_hot": sweep_rows(zip(values, [(1, bar + 0.01), (1, bar - 0.01)]))}
    assert sweep.best_point(values, by_corner) == 9.25


def test_within_one_step():
    data = {"best_um": 10.0, "step_um": 0.25}
    assert sweep.within_step(10.25, data) and sweep.within_step(9.75, data)
    assert not sweep.within_step(10.26, data) and not sweep.within_step(9.74, data)


def test_sweep_without_best_fails():
    with pytest.raises(sweep.SweepError, match="no swept length"):
        sweep.within_step(10.0, {"best_um": None, "step_um": 0.25})


def json_case(path, data, changes):
    path.write_text(json.dumps(dict(data, **changes)))
    return path


def sweep_result(tmp_path, **changes):
    values = [9.0, 9.25]
    data = {"generated_by": sweep.GENERATOR, "step_um": 0.25, "lengths_um": values,
            "bar_pct": 8.0, "corners": {"tt": sweep_rows(zip(values, [(9, 0), (7, 1)]))},
            "best_um": 9.25}
    return json_case(tmp_path / "sweep.json", data, changes)


def test_sweep_result_reads(tmp_path):
    assert sweep.load(sweep_result(tmp_path))["best_um"] == 9.25


@pytest.mark.parametrize("changes, message", [
    ({"generated_by": "hand"}, "not written by"),
    ({"best_um": 9.0}, "does not follow"),
    ({"lengths_um": [9.0]}, "one row a length"),
])
def test_garbled_sweep_result_fails(tmp_path, changes, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.load(sweep_result(tmp_path, **changes))


def test_missing_sweep_result_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="no sweep result"):
        sweep.load(tmp_path / "none.json")


def test_sweep_deck_has_no_python_in_its_loop(point):
    data = characterise.load(ROOT / characterise.RESULT)
    deck = sweep.render(point, data)
    assert "foreach length" in deck and "alterparam ccomp_l = $length" in deck
    statements = [line.split()[0].lower() for line in deck.splitlines() if line.strip()]
    assert ".include" not in statements and ".lib" not in statements
    assert ".subckt sky130_fd_sc_hd__a21o_2" not in deck
    assert math.isclose(len(sweep.lengths(point, data)) - 1,
                        (sweep.lengths(point, data)[-1] - sweep.lengths(point, data)[0]) / sweep.STEP)


# --------------------------------------------------------------------------
# Benchmark record
# --------------------------------------------------------------------------

def benchmark_case(tmp_path, **changes):
    data = {"generated_by": refine.BENCHMARK_GENERATOR, "corner": "tt", "candidates": 8,
            "tool_seconds": 2.0, "naive_seconds": 100.0, "ratio": 50.0}
    return json_case(tmp_path / "benchmark.json", data, changes)


def test_benchmark_record_reads(tmp_path):
    assert refine.load_benchmark(benchmark_case(tmp_path))["ratio"] == 50.0


@pytest.mark.parametrize("changes, message", [
    ({"generated_by": "hand"}, "not written by"),
    ({"ratio": 60.0}, "does not follow"),
    ({"tool_seconds": 0}, "positive number"),
    ({"naive_seconds": "fast"}, "positive number"),
])
def test_garbled_benchmark_record_fails(tmp_path, changes, message):
    with pytest.raises(refine.RefineError, match=message):
        refine.load_benchmark(benchmark_case(tmp_path, **changes))


def test_garbled_benchmark_json_fails(tmp_path):
    path = tmp_path / "benchmark.json"
    path.write_text('{"generated_by": ')
    with pytest.raises(refine.RefineError, match="not JSON"):
        refine.load_benchmark(path)


def test_missing_benchmark_record_fails(tmp_path):
    with pytest.raises(refine.RefineError, match="no benchmark record"):
        refine.load_benchmark(tmp_path / "none.json")
