# ==========================================================================
# test_rz_bias_layout.py : rz_bias drawing against its design point
# ==========================================================================

import copy
import re
from collections import Counter
from pathlib import Path

import pytest

from scout_pixel import design, layout_bias

ROOT   = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^device (\S+)_\d+ (\S+) \S+ \S+ w (\S+) l (\S+) nf (\d+) ", re.M)


@pytest.fixture(scope="module")
def point():
    return design.load_rz(ROOT / "design/rz_pixel.toml", ROOT / "design/led_pixel.toml")


@pytest.fixture(scope="module")
def text(point):
    return layout_bias.RzBias(copy.deepcopy(point)).draw()


def drawn(text):
    # fingers of each design device, with its model, w and l
    found = {}
    for name, model, w, l, nf in DEVICE.findall(text):
        fingers = found.get(name, (model, float(w), float(l), 0))[3]
        found[name] = (model, float(w), float(l), fingers + int(nf))
    return found


def test_tcl_is_deterministic_and_labelled(point, tmp_path):
    for name in ("a", "b"):
        layout_bias.write_tcl(copy.deepcopy(point), tmp_path / f"{name}.tcl",
                              gds=tmp_path / "out.gds", cell=layout_bias.RzBias)
    text = (tmp_path / "a.tcl").read_text()
    assert text == (tmp_path / "b.tcl").read_text()
    assert "\n# rz_bias.tcl : Magic build of rz_bias" in text
    assert layout_bias.RZ_PORTS[-1] == "VBOOST"
    for index, name in enumerate(layout_bias.RZ_PORTS, start=1):
        assert re.search(rf"^pin {name} m3( \S+){{4}} {index}$", text, re.M), name
    assert len(re.findall(r"^pin ", text, re.M)) == len(layout_bias.RZ_PORTS)


def test_boost_branch_drawn_finger_by_finger(point, text):
    found = drawn(text)
    for name in design.RZ_BIAS_DEVICES:
        entry = point["bias"][name]
        units = int(entry["copies"]) * int(entry["nf"])
        assert found[name] == (entry["model"], entry["w"], entry["l"], units), name


def test_boost_replica_keeps_the_fingers_of_t1b(point, text):
    t1b = point["boost"]["t1b"]
    model, w, l, _ = drawn(text)["boost_rep"]
    assert (model, w, l) == (t1b["model"], t1b["w"], t1b["l"])


def test_led_bias_devices_drawn_as_in_led_bias(point, text):
    plain = layout_bias.Bias(design.load(ROOT / "design/led_pixel.toml")).draw()
    kept = Counter(match for match in DEVICE.findall(text)
                   if match[0] not in design.RZ_BIAS_DEVICES)
    assert kept == Counter(DEVICE.findall(plain))


def test_one_more_row_for_the_replica(point):
    plain = layout_bias.Bias(design.load(ROOT / "design/led_pixel.toml"))
    grown = layout_bias.RzBias(copy.deepcopy(point))
    assert len(grown.rows) == len(plain.rows) + 1
    assert grown.rows[-1]["gate"] == "VBOOST"
    assert [device.name for device, _, _ in grown.rows[-1]["parts"]] == ["boost_rep_0",
                                                                         "boost_dec_0"]
