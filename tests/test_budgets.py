# ==========================================================================
# test_budgets.py : equations and design point against hand figures
# ==========================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

from scout_pixel import design, equations, netlist

ROOT = Path(__file__).resolve().parent.parent


# --------------------------------------------------------------------------
# Reference check
# --------------------------------------------------------------------------

def test_reference_check_passes():
    assert equations.check_reference() == pytest.approx(956.25e-15, rel=1e-6)


@pytest.mark.parametrize("published", [956.25e-15 / 1.0051, 956.25e-15 / 0.9949])
def test_reference_check_just_past_tolerance(published):
    with pytest.raises(equations.ReferenceCheckError):
        equations.check_reference(published=published)


@pytest.mark.parametrize("published", [956.25e-15 / 1.0049, 956.25e-15 / 0.9951])
def test_reference_check_just_inside_tolerance(published):
    equations.check_reference(published=published)


# --------------------------------------------------------------------------
# Budgets
# --------------------------------------------------------------------------

def test_ccomp0_follows_vcore():
    assert equations.ccomp0(1.8) == pytest.approx(637.5e-15, rel=1e-3)
    assert equations.ccomp0(1.71) == pytest.approx(671e-15, rel=1e-3)
    assert equations.ccomp0(1.89) == pytest.approx(607e-15, rel=1e-3)


def test_anode_voltages():
    assert equations.anode_voltage(384.0) == pytest.approx(2.250, abs=1e-3)
    assert equations.anode_voltage(345.6) == pytest.approx(2.219, abs=1e-3)
    assert equations.anode_voltage(422.4) == pytest.approx(2.278, abs=1e-3)


def test_headroom_split():
    split = equations.headroom()
    assert split.total == pytest.approx(1.05, abs=2e-3)
    assert split.t1 == pytest.approx(0.50)
    assert split.t2 == pytest.approx(0.51, abs=2e-3)


def test_recharge_time():
    assert equations.recharge_time(637.5e-15) == pytest.approx(2.99e-9, rel=2e-3)
    assert equations.recharge_time(637.5e-15, vcore=1.89) == pytest.approx(3.14e-9, rel=2e-3)


def test_mismatch_budget_hand_figure():
    # 80 um2 at 12 mV.um gives 1.342 mV, and sqrt(1 + 1/4) x 10 /V gives 1.50 %
    assert equations.mismatch_sigma(0.2, 80.0, copies=4) == pytest.approx(0.0150, rel=2e-3)
    assert equations.mismatch_area(0.2, copies=4) == pytest.approx(80.0, rel=2e-3)


# --------------------------------------------------------------------------
# Design point errors
# --------------------------------------------------------------------------

@pytest.fixture()
def point_text():
    return (ROOT / "design/led_pixel.toml").read_text()


def test_missing_design_point(tmp_path):
    with pytest.raises(design.DesignError, match="no design point"):
        design.load(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[pixel.t1]", "[pixel.t1", "not TOML"),
    ("[pixel.t3]", "[pixel.t3_gone]", "no device t3"),
    ("w     = 10.0", "w     = -10.0", "positive number"),
    ("nf    = 12", "nf    = 2.5", "whole number"),
])
def test_garbled_design_point(tmp_path, point_text, old, new, message):
    assert old in point_text
    path = tmp_path / "led_pixel.toml"
    path.write_text(point_text.replace(old, new, 1))
    with pytest.raises(design.DesignError, match=message):
        design.load(path)


# --------------------------------------------------------------------------
# Design-point fault leaves the generator alone
# --------------------------------------------------------------------------

DESIGN_FAULTS = sorted(path.name for path in (ROOT / "tests/faults").glob("*.patch")
                       if "design/led_pixel.toml" in path.read_text())


def patched_point(tmp_path, name):
    shutil.copytree(ROOT / "design", tmp_path / "design")
    patch = ROOT / "tests/faults" / name
    subprocess.run(["patch", "-p1", "--batch", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    return design.load(tmp_path / "design/led_pixel.toml")


@pytest.mark.parametrize("name", DESIGN_FAULTS)
def test_design_fault_leaves_generator_alone(tmp_path, name):
    clean = design.load(ROOT / "design/led_pixel.toml")
    faulty = patched_point(tmp_path, name)
    assert netlist.render(faulty, "led_bias") == netlist.render(clean, "led_bias")
    assert faulty["bias"] == clean["bias"]


def test_t1_fault_narrows_pixel_t1(tmp_path):
    clean = design.load(ROOT / "design/led_pixel.toml")
    faulty = patched_point(tmp_path, "t1_narrowed.patch")
    assert netlist.render(faulty, "led_pixel") != netlist.render(clean, "led_pixel")
    width = lambda point: point["pixel"]["t1"]["w"] * point["pixel"]["t1"]["nf"]
    ratio = width(faulty) / width(clean)
    assert ratio == pytest.approx(0.7, abs=0.02)


def test_t2_fault_sets_minimum_length(tmp_path):
    faulty = patched_point(tmp_path, "t2_min_length.patch")
    assert faulty["pixel"]["t2"]["l"] == pytest.approx(0.5)


def test_ccomp_fault_halves_ccomp_only(tmp_path):
    clean = design.load(ROOT / "design/led_pixel.toml")
    faulty = patched_point(tmp_path, "ccomp_halved.patch")
    assert netlist.render(faulty, "led_pixel") != netlist.render(clean, "led_pixel")
    area = lambda point: equations.gate_area(point["pixel"]["ccomp"])
    assert area(faulty) == pytest.approx(area(clean) / 2)
    for name in design.PIXEL_DEVICES:
        if name != "ccomp":
            assert faulty["pixel"][name] == clean["pixel"][name]
