# ==========================================================================
# test_rz_array.py : rz_pixel abutted two by two, Tcl and schematic
# ==========================================================================

import re
from pathlib import Path

import pytest

from scout_pixel import design, netlist
from scout_pixel.layout import LayoutError, rz, rz_array

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawn():
    array = rz_array.RzArray(design.load_rz())
    return array, array.draw()


def pins(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pin"]:
            found.append((words[1], words[2], *map(float, words[3:7]), int(words[7])))
    return found


def test_nets_across_down_and_own():
    assert rz_array.net("ROW", 1, 0) == "ROW_1"
    assert rz_array.net("VBOOST", 0, 1) == "VBOOST_0"
    assert rz_array.net("COL", 1, 0) == "COL_0"
    assert rz_array.net("FORCE_B", 0, 1) == "FORCE_B_1"
    assert rz_array.net("VSS", 1, 1) == "VSS"
    assert rz_array.net("ANODE_A", 1, 0) == "ANODE_A_1_0"
    assert rz_array.net("ANODE_A", 0, 1) == "ANODE_A_0_1"


def test_unknown_port_refused():
    with pytest.raises(LayoutError):
        rz_array.net("CTRL_A", 0, 0)


def test_every_cell_port_has_a_rule():
    for name in rz.PORTS:
        rz_array.net(name, 0, 0)


def test_ports_in_order():
    names = rz_array.ports()
    assert names[:2] == ("VSS", "VDDA_0")
    assert len(names) == len(set(names)) == 1 + 2 * 6 + 2 * 5 + 4 * 2
    assert names[-2:] == ("ANODE_A_1_1", "ANODE_B_1_1")


def test_cells_at_their_pitch(drawn):
    array, text = drawn
    places = {words[2]: (float(words[4]), float(words[5]))
              for words in (line.split() for line in text.splitlines()) if words[:1] == ["place"]}
    width, height = array.pitch
    assert places == {"cell_0_0": (0.0, pytest.approx(height, abs=1e-3)),
                      "cell_0_1": (pytest.approx(width, abs=1e-3), pytest.approx(height, abs=1e-3)),
                      "cell_1_0": (0.0, 0.0),
                      "cell_1_1": (pytest.approx(width, abs=1e-3), 0.0)}


def test_every_port_labelled(drawn):
    array, text = drawn
    found = pins(text)
    names = [pin[0] for pin in found]
    assert set(names) == set(array.ports)
    assert names.count("VSS") == 2
    assert all(names.count(name) == 1 for name in array.ports if name != "VSS")
    for name, *_, index in found:
        assert index == array.ports.index(name) + 1


def test_labels_on_the_cell_pins(drawn):
    array, text = drawn
    width, height = array.pitch
    labels = {pin[0]: pin[1:6] for pin in pins(text)}
    layer, (x0, y0, x1, y1) = array.pins["COL"]
    assert labels["COL_1"] == (layer, pytest.approx(x0 + width), pytest.approx(y0 + height),
                               pytest.approx(x1 + width), pytest.approx(y1 + height))
    layer, (x0, y0, x1, y1) = array.pins["ROW"]
    assert labels["ROW_1"] == (layer, pytest.approx(x0), pytest.approx(y0),
                               pytest.approx(x1), pytest.approx(y1))


def test_empty_array_refused():
    with pytest.raises(LayoutError):
        rz_array.RzArray(design.load_rz(), rows=0)


def test_schematic_matches_ports(tmp_path):
    text = netlist.write_rz_array(tmp_path).read_text()
    header = re.search(r"^\.subckt rz_array (.*)$", text, re.M).group(1).split()
    assert tuple(header) == rz_array.ports()
    cells = dict(re.findall(r"^Xcell_(\d_\d) (.*) rz_pixel$", text, re.M))
    assert sorted(cells) == ["0_0", "0_1", "1_0", "1_1"]
    assert cells["1_0"].split() == ["VDDA_0", "VCORE_0", "VSS", "VOFF_0", "VSOURCE_1", "VCASC_1",
                                    "VBOOST_1", "ROW_1", "ROW_PREV_1", "COL_0", "FORCE_A_0",
                                    "FORCE_B_0", "ANODE_A_1_0", "ANODE_B_1_0"]


def test_committed_schematic_current(tmp_path):
    netlist.write_rz_array(tmp_path)
    committed = (ROOT / "cells/rz_array.spice").read_text()
    assert (tmp_path / "rz_array.spice").read_text() == committed, "cells/rz_array.spice is stale: run make netlists"
