# ==========================================================================
# test_crossings.py : limits, worst crossing and reuse of the study
# ==========================================================================

import json
from pathlib import Path

import pytest

from scout_pixel import crossings, spice
from scout_pixel.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/led_pixel.limits.toml"


def limits():
    return {row["name"]: row for row in crossings.rows(LIMITS)}


def figures(ion=384.0, ioff=199.9, err=5.0, over=5.0):
    return {"dc": {"ion_ua": ion, "ioff_na": ioff},
            "settle": {"err_3ns_pct": err, "overshoot_pct": over}}


# --------------------------------------------------------------------------
# Rows and margins
# --------------------------------------------------------------------------

def test_rows_are_the_single_run_rows_of_dc_and_settle():
    assert sorted(limits()) == ["off_current", "on_current", "overshoot", "settling"]


@pytest.mark.parametrize("name, inside, past", [
    ("on_current", 345.7, 345.5),
    ("on_current", 422.3, 422.5),
    ("off_current", 199.99, 200.01),
    ("settling", 9.99, 10.01),
    ("overshoot", 9.99, 10.01),
])
def test_margin_turns_negative_just_past_each_limit(name, inside, past):
    row = limits()[name]
    assert crossings.margin(inside, row) > 0
    assert crossings.margin(past, row) < 0


def test_row_without_limit_fails():
    with pytest.raises(spice.SpiceError):
        crossings.margin(1.0, {"name": "loose", "figure": "dc.ion_ua"})


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        crossings.rows(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = on_current\n")
    with pytest.raises(spice.SpiceError):
        crossings.rows(garbled)
    other = tmp_path / "other.toml"
    other.write_text('[[spec]]\nname = "area"\nfigure = "led_pixel.area_um2"\nmax = 1\n')
    with pytest.raises(spice.SpiceError):
        crossings.rows(other)


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        crossings.value_of({"dc": {"ion_ua": 384.0}}, limits()["off_current"])


# --------------------------------------------------------------------------
# Worst crossing and misses
# --------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_takes_the_least_margin_in_either_order(order):
    values = {"low": figures(ion=350.0, err=9.0), "high": figures(ion=420.0, err=3.0)}
    results = {name: values[name] for name in order}
    rows = limits()
    assert crossings.worst(results, rows["on_current"])[0] == "high"
    assert crossings.worst(results, rows["settling"])[0] == "low"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        crossings.worst({}, limits()["settling"])


def test_misses_list_only_rows_past_their_limit():
    results = {"inside": figures(ion=345.7, err=9.99),
               "past": figures(ion=345.5, ioff=200.01, over=10.01)}
    found = crossings.misses(results, list(limits().values()))
    assert sorted(found) == [("off_current", "past", 200.01),
                             ("on_current", "past", 345.5),
                             ("overshoot", "past", 10.01)]


# --------------------------------------------------------------------------
# Crossings, decks and runs
# --------------------------------------------------------------------------

def test_crossings_start_with_the_signoff_corners_and_hold_the_brief():
    found = crossings.crossings(LIMITS)
    names = [entry["name"] for entry in found]
    assert names[:3] == ["tt", "ss_cold", "ff_hot"]
    assert len(names) == len(set(names))
    for name in ("ss_cold_rchigh_3135_1710", "ff_hot_rclow_3135_1710",
                 "ff_hot_rchigh_3300_1890", "ss_cold_rclow_3300_1710"):
        assert name in names
    for entry in found[3:]:
        assert entry["res"] == entry["cap"]
        assert entry["vdd"] in crossings.VDDA and entry["params"]["vcore"] in crossings.VCORE


def test_deck_takes_the_given_cells_and_the_corner_models(tmp_path):
    cells = {cell: tmp_path / f"{cell}.spice" for cell in crossings.CELLS}
    corner = crossings.crossing("ff", 85, "high", 3.135, 1.71)
    text = crossings.deck((ROOT / "benches/dc.sp").read_text(), corner, cells)
    assert text.startswith("* dc :")
    assert ".include cells/" not in text
    for path in cells.values():
        assert f".include {path}" in text
    assert "parameters_res_high.spice" in text and "corners/ff.spice" in text
    assert ".temp 85" in text and ".param vdd=3.135" in text and ".param vcore=1.71" in text


def test_deck_without_a_cell_include_fails(tmp_path):
    cells = {cell: tmp_path / f"{cell}.spice" for cell in crossings.CELLS}
    text = "* title\n.include cells/led_pixel.spice\n.end\n"
    with pytest.raises(spice.SpiceError):
        crossings.deck(text, crossings.crossing("ss", -40, "low", 3.3, 1.71), cells)


def test_schematic_netlists_when_nothing_is_extracted(tmp_path):
    kind, cells = crossings.netlists(tmp_path)
    assert kind == "schematic"
    assert cells["led_pixel"] == tmp_path / "cells/led_pixel.spice"


def test_dc_figures_from_a_log_without_ioff_fail(tmp_path):
    (tmp_path / "run.log").write_text("ion_near_ua = 380\nion_far_ua = 379\n"
                                      "nominal_near_ua = 380\nnominal_far_ua = 379\n")
    with pytest.raises(MeasureError):
        crossings.measure("dc", tmp_path)


def test_reuse_takes_saved_figures_only_for_the_same_decks(tmp_path, monkeypatch):
    corner = crossings.crossing("ss", 85, "high", 3.135, 1.71)
    cells = {cell: ROOT / "cells" / f"{cell}.spice" for cell in crossings.CELLS}
    decks = {bench: crossings.deck((ROOT / "benches" / f"{bench}.sp").read_text(), corner, cells)
             for bench in crossings.BENCHES}
    saved = tmp_path / corner["name"] / "figures.json"
    saved.parent.mkdir()
    made = {"commit": "0000000", "date": "2026-12-22 22:00 UTC"}
    saved.write_text(json.dumps({"decks": decks, "figures": figures(), "made": made}))
    assert crossings.run_crossing(corner, ROOT, cells, tmp_path, {}, reuse=True) == (figures(), made)

    # a changed deck runs again
    ran = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: ran.append(folder))
    monkeypatch.setattr(crossings, "measure", lambda bench, folder: {})
    decks["dc"] += "* changed\n"
    saved.write_text(json.dumps({"decks": decks, "figures": figures(), "made": made}))
    assert crossings.run_crossing(corner, ROOT, cells, tmp_path, {"commit": "now"}, reuse=True) == (
        {"dc": {}, "settle": {}}, {"commit": "now"})
    assert len(ran) == 2
