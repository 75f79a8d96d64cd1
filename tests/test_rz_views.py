# ==========================================================================
# test_rz_views.py : rz_pixel views against the design point
# ==========================================================================

import re
import tomllib
from pathlib import Path

import pytest

from scout_pixel import design, netlist, rz_benches
from scout_pixel.benches import RZ_PATTERN, RZ_SYMBOL, RZ_T0

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("VDDA VCORE VSS VOFF VSOURCE VCASC VBOOST ROW ROW_PREV COL FORCE_A FORCE_B "
         "ANODE_A ANODE_B")


@pytest.fixture(scope="module")
def point():
    return design.load_rz(ROOT / "design/rz_pixel.toml", ROOT / "design/led_pixel.toml")


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# --------------------------------------------------------------------------
# Committed views
# --------------------------------------------------------------------------

@pytest.mark.parametrize("cell", netlist.RZ_CELLS)
def test_netlist_matches_design_point(point, cell, tmp_path):
    netlist.write(point, tmp_path, netlist.RZ_CELLS)
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert (tmp_path / f"{cell}.spice").read_text() == committed, f"cells/{cell}.spice is stale: run make netlists"


def test_benches_and_case_match_design_point(point, tmp_path):
    rz_benches.write(point, tmp_path, tmp_path / "cases")
    for bench in rz_benches.BENCHES:
        committed = (ROOT / "benches/rz_pixel" / f"{bench}.sp").read_text()
        assert (tmp_path / f"{bench}.sp").read_text() == committed, f"benches/rz_pixel/{bench}.sp is stale"
    for case in rz_benches.CASES:
        committed = (ROOT / "tests/cases/rz_pixel" / f"{case}.sp").read_text()
        assert (tmp_path / "cases" / f"{case}.sp").read_text() == committed, f"tests/cases/rz_pixel/{case}.sp is stale"


# --------------------------------------------------------------------------
# Cell
# --------------------------------------------------------------------------

def test_ports_in_order(point):
    text = netlist.render(point, "rz_pixel")
    assert f".subckt rz_pixel {PORTS}\n" in text


def test_subpixels_hold_the_pixel_devices(point):
    # every analog device of led_pixel appears once in each subpixel, with
    # its nodes renamed and its size unchanged unless the cell has its own
    own = tomllib.loads((ROOT / "design/rz_pixel.toml").read_text()).get("pixel", {})
    pixel = [line for line in instances(netlist.render(design.load(ROOT / "design/led_pixel.toml"), "led_pixel"))
             if not line[0].startswith("XU")]
    cell = {line[0]: line for line in instances(netlist.render(point, "rz_pixel"))}
    for suffix in ("_A", "_B"):
        for line in pixel:
            name = re.sub(r"_(\d+)$", rf"{suffix}_\1", line[0])
            assert name in cell, f"{name} is missing"
            nodes = [node if node in PORTS.split() else node + suffix for node in line[1:-3]]
            assert cell[name][1:-3] == nodes
            device = re.match(r"X([a-z0-9]+)_", line[0]).group(1)
            device = "ccomp" if device == "cc" else device
            if device in own:
                entry = own[device]
                assert cell[name][-3:] == [entry["model"], f"w={entry['w']}", f"l={entry['l']}"]
            else:
                assert cell[name][-3:] == line[-3:]


def test_logic_per_subpixel(point):
    lines = [line for line in instances(netlist.render(point, "rz_pixel")) if line[0].startswith("XU")]
    assert [line[1:] for line in lines] == [
        ["ROW_PREV", "COL", "ROW", "FORCE_A", "VSS", "VSS", "VCORE", "VCORE", "CTRL_A", point["logic"]["cell"]],
        ["ROW_PREV", "COL", "ROW", "FORCE_B", "VSS", "VSS", "VCORE", "VCORE", "CTRL_B", point["logic"]["cell"]]]


def test_switch_drive_is_cross_coupled(point):
    cell = {line[0]: line[1:5] for line in instances(netlist.render(point, "rz_pixel"))}
    assert cell["Xlsn_A_0"] == ["SEL_A", "FORCE_A", "VSS", "VSS"]
    assert cell["Xlsn_B_0"] == ["SEL_B", "FORCE_B", "VSS", "VSS"]
    assert cell["Xlsp_A_0"] == ["SEL_A", "SEL_B", "VDDA", "VDDA"]
    assert cell["Xlsp_B_0"] == ["SEL_B", "SEL_A", "VDDA", "VDDA"]
    assert cell["Xsw_A_0"] == ["NB_A", "SEL_A", "VDDA", "VDDA"]
    assert cell["Xt1b_B_0"] == ["A_B", "VBOOST", "NB_B", "VDDA"]


def test_no_multiplier_in_the_cell(point):
    assert " m=" not in netlist.render(point, "rz_pixel")


def test_generator_grows_only_the_boost(point):
    plain = netlist.render(design.load(ROOT / "design/led_pixel.toml"), "led_bias")
    grown = netlist.render(point, "rz_bias")
    plain_lines = set(line for line in plain.splitlines() if line.startswith("X"))
    grown_lines = set(line for line in grown.splitlines() if line.startswith("X"))
    assert plain_lines < grown_lines
    added = {line.split()[0] for line in grown_lines - plain_lines}
    assert added == {"Xmnboost", "Xgateb", "Xrepb", "Xholdb", "Xdecb"}
    assert ".subckt rz_bias VDDA VCORE VSS EN IREF VSOURCE VCASC VBOOST" in grown


def test_boost_replica_current(point):
    # the sink units carry IREF / 4 each, the replicas IREF / 2 each
    bias = point["bias"]
    sink_units = bias["boost_sink"]["copies"] * bias["boost_sink"]["nf"]
    ref_units = bias["mn_ref"]["copies"] * bias["mn_ref"]["nf"]
    replicas = bias["boost_rep"]["copies"]
    assert sink_units / ref_units / replicas == pytest.approx(0.5)
    assert bias["boost_rep"]["nf"] == point["boost"]["t1b"]["nf"]
    assert bias["boost_rep"]["w"] == point["boost"]["t1b"]["w"]


# --------------------------------------------------------------------------
# Design point reading
# --------------------------------------------------------------------------

def write_variant(tmp_path, old, new):
    text = (ROOT / "design/rz_pixel.toml").read_text()
    assert old in text
    path = tmp_path / "rz.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ('cell = "sky130_fd_sc_hd__a211o_2"', 'cell = "sky130_fd_sc_hd__a21o_2"', "a211o"),
    ("[boost.t1b]", "[boost.t1c]", "t1b"),
    ("nf    = 2\n", "nf    = 0\n", "whole number"),
    ("[bias.boost_dec]", "[bias.boost_decoupling]", "boost_dec"),
    ("[logic]", "[pixel.t9]\nmodel = \"sky130_fd_pr__pfet_g5v0d10v5\"\nw = 1.0\nl = 0.5\nnf = 1\n\n[logic]", "no device t9"),
    ("[boost.t1b]", "[boost.t1b\n", "not TOML"),
])
def test_bad_design_point_fails(tmp_path, old, new, says):
    with pytest.raises(design.DesignError, match=says):
        design.load_rz(write_variant(tmp_path, old, new), ROOT / "design/led_pixel.toml")


def test_missing_design_point_fails(tmp_path):
    with pytest.raises(design.DesignError, match="no design point"):
        design.load_rz(tmp_path / "rz.toml", ROOT / "design/led_pixel.toml")


def test_own_pixel_entry_replaces_the_pixel_one(tmp_path):
    path = write_variant(tmp_path, "[logic]", "[pixel.t7]\nmodel = \"sky130_fd_pr__nfet_g5v0d10v5\"\n"
                                              "w = 5.0\nl = 0.5\nnf = 3\n\n[logic]")
    point = design.load_rz(path, ROOT / "design/led_pixel.toml")
    assert point["pixel"]["t7"]["nf"] == 3
    text = netlist.render(point, "rz_pixel")
    assert "Xt7_A_2 " in text and "Xt7_B_2 " in text


# --------------------------------------------------------------------------
# Stimulus
# --------------------------------------------------------------------------

def levels_at(pwl, times, held):
    # the PWL's level (0 or 1 of VCORE) at each time, with the held level
    # of its parameter before the first change
    words = pwl.split()
    points = [(float(words[k][:-1]), words[k + 1]) for k in range(0, len(words), 2)]
    value = {"0": 0, "{vcore}": 1}
    found = []
    for time in times:
        before = [level for at, level in points if at <= time]
        found.append(value.get(before[-1], held))
    return found


def test_rz_sequence_levels():
    row, force = rz_benches.waves(RZ_PATTERN)
    middles = [RZ_T0 + (k + 0.5) * RZ_SYMBOL for k in range(len(RZ_PATTERN))]
    assert levels_at(row, middles, 1) == [1 - int(bit) for bit in RZ_PATTERN]
    assert levels_at(force, middles, 1) == [1 - k % 2 for k in range(len(RZ_PATTERN))]

    # FORCE swaps before the data starts, and ROW holds OFF there
    before = [RZ_T0 - (k + 0.5) * RZ_SYMBOL for k in range(3)]
    assert levels_at(force, before, 1) == [0, 1, 0]
    assert levels_at(row, before, 1) == [1, 1, 1]


def test_settle_force_timing():
    # A ON, forced for one symbol from 10 ns, ON for 15 ns, then B's turn
    force = rz_benches.steps(0.0, "force0", rz_benches.settle_force())
    assert levels_at(force, [5, 11, 20, 30, 41, 50], 0) == [0, 1, 0, 1, 0, 1]


def test_row_edge_case_holds_real_cells():
    text = (ROOT / "tests/cases/rz_pixel/rz_32.sp").read_text()
    assert len(re.findall(r"^xrow\d+ ", text, re.M)) == 31
    assert "fcopy" not in text


def test_idle_neighbour_levels():
    # ON levels of the neighbours' COL follow idle, OFF levels stay at VCORE
    pwl = "0n 0 10n 0 10.05n {vcore} 13n {vcore} 13.05n 0"
    assert rz_benches.idle_levels(pwl) == ("0n {vcore*idle} 10n {vcore*idle} 10.05n {vcore} "
                                           "13n {vcore} 13.05n {vcore*idle}")
