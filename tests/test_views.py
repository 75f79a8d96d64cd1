# ==========================================================================
# test_views.py : committed views against the design point
# ==========================================================================

from pathlib import Path

import pytest

from scout_pixel import benches, design, netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def point():
    return design.load(ROOT / "design/led_pixel.toml")


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_netlist_matches_design_point(point, cell, tmp_path):
    netlist.write(point, tmp_path)
    committed = (ROOT / "cells" / f"{cell}.spice").read_text()
    assert (tmp_path / f"{cell}.spice").read_text() == committed, f"cells/{cell}.spice is stale: run make netlists"


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_bench_matches_design_point(point, bench, tmp_path):
    benches.write(point, tmp_path, tmp_path / "cases")
    committed = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert (tmp_path / f"{bench}.sp").read_text() == committed, f"benches/{bench}.sp is stale: run make benches"


@pytest.mark.parametrize("case", benches.CASES)
def test_case_matches_design_point(point, case, tmp_path):
    benches.write(point, tmp_path, tmp_path / "cases")
    committed = (ROOT / "tests/cases" / f"{case}.sp").read_text()
    assert (tmp_path / "cases" / f"{case}.sp").read_text() == committed, f"tests/cases/{case}.sp is stale: run make benches"


def test_pixel_ports_in_order(point):
    text = netlist.render(point, "led_pixel")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["led_pixel", "VDDA", "VCORE", "VSS", "VOFF", "VSOURCE", "VCASC",
                                  "ROW", "ROW_PREV", "COL", "ANODE"]


def test_multiplier_only_on_kit_devices(point):
    # the pixel repeats its fingers; the generator merges its own into kit
    # instances whose mult= scales the kit's mismatch term with m=
    for line in netlist.render(point, "led_pixel").splitlines():
        assert " m=" not in line.lower(), line
    merged = 0
    for line in netlist.render(point, "led_bias").splitlines():
        fields = dict(field.split("=") for field in line.split()[6:] if "=" in field)
        if "m" in fields:
            merged += 1
            assert line.split()[5].startswith("sky130_fd_pr__"), line
            assert fields["mult"] == fields["m"], line
    assert merged


def test_t4_source_on_voff(point):
    lines = [line.split() for line in netlist.render(point, "led_pixel").splitlines() if line.startswith("Xt4_")]
    assert lines and all(fields[1:5] == ["ANODE", "CTRL", "VOFF", "VSS"] for fields in lines)


def test_bias_ports_in_order(point):
    text = netlist.render(point, "led_bias")
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[1:] == ["led_bias", "VDDA", "VCORE", "VSS", "EN", "IREF", "VSOURCE", "VCASC"]


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_cells_hold_kit_devices_only(point, cell):
    # every element is a subcircuit instance of a kit device or cell
    for line in netlist.render(point, cell).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        assert fields[0][0] in "Xx", line
        assert fields[-1].startswith("sky130_fd_sc_hd__") or any(
            field.startswith("sky130_fd_pr__") for field in fields), line


def test_bias_devices_are_thick(point):
    # EN and VCORE stay under 1.89 V, but every other node of the generator
    # can reach VDDA
    for line in netlist.render(point, "led_bias").splitlines():
        if line.startswith("X"):
            assert "g5v0d10v5" in line.split()[5], line
