# ==========================================================================
# test_guard_ring.py : guard-ring check on small generated layouts
# ==========================================================================

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scout_pixel import guard_ring

ROOT = Path(__file__).resolve().parent.parent

DIFF, TAP, POLY, LICON, LI, HVI, PSDM = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (75, 20), (94, 20)
POLYRES, MET3, VIA3, MET4, CAPM = (66, 13), (70, 20), (70, 44), (71, 20), (89, 44)
LI_LABEL = (67, 5)


# --------------------------------------------------------------------------
# Case builder
# --------------------------------------------------------------------------

class Case:
    """A 7 um by 9 um ring of p-tap on VSS around one thick nfet on ANODE."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        self.offset = 0.0

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x0 + self.offset, y0, x1 + self.offset, y1))

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(name, x + self.offset, y))

    def contact(self, x, y, net=None):
        self.box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box(LI, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        if net:
            self.text(LI_LABEL, net, x, y)

    def device(self, x, thick=True, net="ANODE"):
        self.box(DIFF, x, 2.0, x + 2.0, 6.0)
        self.box(POLY, x + 0.8, 1.5, x + 1.2, 6.5)
        self.contact(x + 0.4, 4.0, net)
        self.contact(x + 1.6, 4.0)
        if thick:
            self.box(HVI, x - 0.5, 1.0, x + 2.5, 7.0)

    def ring(self, sides=("bottom", "top", "left", "right"), gap=0.0, net="VSS", psdm=True):
        boxes = {"bottom": (0, 0, 7, 0.5), "top": (0, 8.5, 7, 9),
                 "left": (0, 0, 0.5, 9), "right": (6.5 + gap, 0, 7, 9)}
        for side in sides:
            self.box(TAP, *boxes[side])
            if psdm:
                self.box(PSDM, *boxes[side])
        self.contact(0.25, 4.5, net)

    def write(self, path):
        self.layout.write(str(path))
        return path


def pixel_like(tmp_path, **ring):
    case = Case()
    case.device(2.0)
    case.ring(**ring)
    case.device(9.0, thick=False, net=None)
    return case


def run(path, capsys):
    code = guard_ring.main([str(path)])
    out = capsys.readouterr()
    return code, out.out + out.err


# --------------------------------------------------------------------------
# Cases
# --------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path, capsys):
    path = pixel_like(tmp_path).write(tmp_path / "closed.gds")
    code, text = run(path, capsys)
    assert code == 0, text
    assert "pass" in text and "around 1 ANODE gate" in text


@pytest.mark.parametrize("missing", ["bottom", "top", "left", "right"])
def test_ring_open_by_one_segment_fails(tmp_path, capsys, missing):
    sides = [side for side in ("bottom", "top", "left", "right") if side != missing]
    path = pixel_like(tmp_path, sides=sides).write(tmp_path / "open.gds")
    code, text = run(path, capsys)
    assert code == 1
    assert "ring open" in text


def test_ring_open_by_a_hair_fails(tmp_path, capsys):
    # the right side stops 5 nm short of the corners
    case = Case()
    case.device(2.0)
    case.ring(sides=("bottom", "top", "left"))
    case.box(TAP, 6.5, 0.505, 7.0, 8.495)
    case.box(PSDM, 6.5, 0.505, 7.0, 8.495)
    code, text = run(case.write(tmp_path / "hair.gds"), capsys)
    assert code == 1 and "ring open" in text


@pytest.mark.parametrize("x, code, message", [(4.6, 1, "logic device inside the ANODE ring"),
                                             (7.3, 0, "pass")])
def test_thin_device_inside_fails_just_outside_passes(tmp_path, capsys, x, code, message):
    case = pixel_like(tmp_path)
    case.box(DIFF, x, 2.0, x + 1.0, 6.0)
    case.box(POLY, x + 0.4, 1.5, x + 0.6, 6.5)
    found, text = run(case.write(tmp_path / "thin.gds"), capsys)
    assert found == code, text
    assert message in text


def test_anode_device_outside_every_ring_fails(tmp_path, capsys):
    case = Case()
    case.ring()
    case.device(9.0)
    code, text = run(case.write(tmp_path / "outside.gds"), capsys)
    assert code == 1 and "ring open" in text


def test_ring_on_another_net_fails(tmp_path, capsys):
    path = pixel_like(tmp_path, net="VDDA").write(tmp_path / "vdda.gds")
    code, text = run(path, capsys)
    assert code == 1 and "ring not on VSS" in text


def ring_to_vcasc(case, resistor):
    # poly from the ring's label contact to a contact labelled VCASC
    case.box(POLY, 0.05, 7.0, 5.0, 7.3)
    case.contact(0.25, 7.15)
    case.contact(4.8, 7.15, "VCASC")
    if resistor:
        case.box(POLYRES, 2.0, 7.0, 3.0, 7.3)
    case.box(LI, 0.05, 4.3, 0.45, 7.35)


@pytest.mark.parametrize("resistor, code", [(True, 0), (False, 1)])
def test_poly_resistor_body_separates_nets(tmp_path, capsys, resistor, code):
    case = pixel_like(tmp_path)
    ring_to_vcasc(case, resistor)
    found, text = run(case.write(tmp_path / "res.gds"), capsys)
    assert found == code, text
    if not resistor:
        assert "ring not on VSS" in text


@pytest.mark.parametrize("capm, code", [(True, 0), (False, 1)])
def test_mim_dielectric_separates_plates(tmp_path, capsys, capm, code):
    # met3 plate on the ring, met4 plate labelled CL, via3 between them
    case = pixel_like(tmp_path)
    case.box(LI, 0.05, 4.3, 0.45, 4.7)
    case.box((67, 44), 0.165, 4.415, 0.335, 4.585)
    case.box((68, 20), 0.05, 4.3, 0.45, 4.7)
    case.box((68, 44), 0.12, 4.37, 0.38, 4.63)
    case.box((69, 20), 0.05, 4.3, 0.45, 4.7)
    case.box((69, 44), 0.11, 4.36, 0.39, 4.64)
    case.box(MET3, 0.0, 4.2, 3.0, 7.0)
    case.box(VIA3, 1.5, 5.5, 1.82, 5.82)
    case.box(MET4, 1.3, 5.3, 2.0, 6.0)
    case.text((71, 5), "CL", 1.6, 5.6)
    if capm:
        case.box(CAPM, 1.2, 5.2, 2.5, 6.5)
    found, text = run(case.write(tmp_path / "mim.gds"), capsys)
    assert found == code, text
    if not capm:
        assert "ring not on VSS" in text


def test_missing_layer_fails(tmp_path, capsys):
    path = pixel_like(tmp_path, psdm=False).write(tmp_path / "nopsdm.gds")
    code, text = run(path, capsys)
    assert code == 2
    assert "layer psdm (94/20) is missing" in text


def test_missing_anode_label_fails(tmp_path, capsys):
    case = Case()
    case.device(2.0, net=None)
    case.ring()
    code, text = run(case.write(tmp_path / "nolabel.gds"), capsys)
    assert code == 2 and "labelled ANODE" in text


def test_missing_file_fails(tmp_path, capsys):
    code, text = run(tmp_path / "absent.gds", capsys)
    assert code == 2
    assert "no layout file" in text


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n")
    code, text = run(path, capsys)
    assert code == 2
    assert "cannot read" in text


def test_script_runs_standalone(tmp_path):
    path = pixel_like(tmp_path, sides=("bottom", "left", "right")).write(tmp_path / "open.gds")
    python = os.environ.get("PYTHON_EXE") or sys.executable
    done = subprocess.run([python, str(ROOT / "scout_pixel/guard_ring.py"), str(path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "ring open" in done.stdout


# --------------------------------------------------------------------------
# Two subpixels, a ring each
# --------------------------------------------------------------------------

def two_rings(open_side=None, logic_in=None):
    # ring A from x = 0, ring B from x = 10, each around one thick device
    case = Case()
    for name, offset in (("A", 0.0), ("B", 10.0)):
        case.offset = offset
        case.device(2.0, net=f"ANODE_{name}")
        case.ring(sides=[side for side in ("bottom", "top", "left", "right") if (name, side) != open_side])
        if logic_in == name:
            case.box(DIFF, 4.6, 2.0, 5.6, 6.0)
            case.box(POLY, 5.0, 1.5, 5.2, 6.5)
    case.offset = 0.0
    case.device(19.0, thick=False, net=None)
    return case


def run_rings(path, capsys):
    code = guard_ring.main([str(path), "--anode", "ANODE_A", "--anode", "ANODE_B"])
    out = capsys.readouterr()
    return code, out.out + out.err


def test_both_subpixel_rings_closed_pass(tmp_path, capsys):
    code, text = run_rings(two_rings().write(tmp_path / "two.gds"), capsys)
    assert code == 0, text
    assert "around 1 ANODE_A gate" in text and "around 1 ANODE_B gate" in text


@pytest.mark.parametrize("side", ["left", "right"])
def test_one_subpixel_ring_open_fails(tmp_path, capsys, side):
    code, text = run_rings(two_rings(open_side=("B", side)).write(tmp_path / "open_b.gds"), capsys)
    assert code == 1
    assert "ring open" in text and "ANODE_B" in text


def test_logic_device_inside_one_subpixel_ring_fails(tmp_path, capsys):
    code, text = run_rings(two_rings(logic_in="A").write(tmp_path / "logic_a.gds"), capsys)
    assert code == 1
    assert "logic device inside the ANODE_A ring" in text


def test_missing_second_anode_fails(tmp_path, capsys):
    path = pixel_like(tmp_path).write(tmp_path / "one.gds")
    code = guard_ring.main([str(path), "--anode", "ANODE", "--anode", "ANODE_B"])
    assert code == 2
    assert "ANODE_B" in capsys.readouterr().err
