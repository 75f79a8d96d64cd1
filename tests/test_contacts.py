# ==========================================================================
# test_contacts.py : t5 branches of the extracted pixel and their copy
# ==========================================================================

from pathlib import Path

import pytest

from scout_pixel import contacts, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/contacts"
POINT = ROOT / "design/led_pixel.toml"

T5 = {"model": "sky130_fd_pr__pfet_01v8", "w": 5.0, "l": 0.15, "nf": 2}


def subckt(name, replace=None):
    text = (CASES / f"{name}.spice").read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    return contacts.read_subckt(text)


def stars(found):
    return {branch.terminal: branch.ohms for branch in found}


# --------------------------------------------------------------------------
# Recognition
# --------------------------------------------------------------------------

def test_found_gives_both_sides_of_each_finger():
    found = contacts.branches(subckt("found"), T5)
    assert [(branch.device, branch.side) for branch in found] == [
        ("X0", "vcore"), ("X0", "b"), ("X1", "vcore"), ("X1", "b")]
    assert stars(found)["VCORE__label2xt9"] == pytest.approx(197.23, abs=0.01)
    assert stars(found)["b"] == pytest.approx(201.47, abs=0.01)


def test_not_found_fails():
    with pytest.raises(contacts.ContactError, match="found 0 t5 fingers"):
        contacts.branches(subckt("not_found"), T5)


def test_garbled_value_fails():
    with pytest.raises(contacts.ContactError, match="Rw2.*22x5.029"):
        subckt("garbled")


def test_missing_subckt_fails():
    with pytest.raises(contacts.ContactError, match="no subckt led_pixel"):
        contacts.read_subckt("* empty\n.end\n")


def test_unclosed_subckt_fails():
    text = (CASES / "found.spice").read_text().replace(".ends led_pixel", "")
    with pytest.raises(contacts.ContactError, match="has no .ends"):
        contacts.read_subckt(text)


def test_star_just_past_the_rule_fails():
    found = contacts.branches(subckt("past"), T5)
    with pytest.raises(contacts.ContactError, match="VCORE__label2xt9.*175.4 ohm"):
        contacts.drawn_ohms(found, 14)


def test_star_just_inside_the_rule_holds():
    found = contacts.branches(subckt("past", {" 197.049": " 197.301"}), T5)
    contacts.drawn_ohms(found, 14)
    assert stars(found)["VCORE__label2xt9"] == pytest.approx(175.6, abs=0.01)


@pytest.mark.parametrize("width, count", [("5.049", 2), ("5.051", 1)])
def test_width_tolerance(width, count):
    found = contacts.branches(subckt("found", {"+ w=5 ": f"+ w={width} "}), dict(T5, nf=count))
    assert len({branch.device for branch in found}) == count


def test_extra_finger_fails():
    with pytest.raises(contacts.ContactError, match="found 2 t5 fingers.*has 3"):
        contacts.branches(subckt("found"), dict(T5, nf=3))


def test_merged_fingers_fail():
    with pytest.raises(contacts.ContactError, match="merged fingers"):
        contacts.branches(subckt("found", {"+ w=5 l=0.15": "+ w=5 l=0.15 M=2"}),
                          dict(T5, nf=3))


def test_terminal_without_resistors_fails():
    with pytest.raises(contacts.ContactError, match="no resistor at its VCORE terminal"):
        contacts.branches(subckt("found", {"Rw1 VCORE__label2xn41 VCORE__label2xt8 196.257\n": "",
                                           "Rw4 VCORE__label2xt8 VCORE__label2xt9 374123\n": ""}),
                          T5)


def test_terminal_on_another_net_fails():
    with pytest.raises(contacts.ContactError, match="not VCORE and B"):
        contacts.branches(subckt("found", {"X0 VCORE__label2xt8": "X0 VDDA__label1xt8"}), T5)


@pytest.mark.parametrize("width, count", [(5.0, 14), (5.25, 15), (4.5, 13)])
def test_cut_counts_of_the_test_layouts(width, count):
    assert contacts.cuts(width) == count


def test_unmeasured_cut_count_fails():
    found = contacts.branches(subckt("found"), T5)
    with pytest.raises(contacts.ContactError, match="15 cuts"):
        contacts.drawn_ohms(found, 15)


# --------------------------------------------------------------------------
# Copy
# --------------------------------------------------------------------------

def resistance(lines, name):
    for line in lines:
        words = line.split()
        if words and words[0] == name:
            return float(words[3])
    raise AssertionError(f"no {name}")


def test_star_set_to_drawn_cuts_plus_wiring():
    pixel = subckt("found")
    found = contacts.branches(pixel, T5)
    contacts.drawn_ohms(found, 14)
    lines = contacts.correct(pixel, found, ("vcore",))
    # Rw4 also passes the other source's contact, so the star lands 0.1 ohm low
    star = 1.0 / sum(1.0 / resistance(lines, name) for name in ("Rw2", "Rw3", "Rw4"))
    assert star == pytest.approx(197.229 - 195.5 + 585.0 / 14, abs=0.1)
    assert resistance(lines, "Rw2") / resistance(lines, "Rw3") == pytest.approx(225.029 / 1603.33)
    assert resistance(lines, "Rw0") == 13.2
    assert resistance(lines, "Rw6") == 202.414


def test_resistor_between_terminals_takes_both_scales():
    pixel = subckt("found")
    found = contacts.branches(pixel, T5)
    contacts.drawn_ohms(found, 14)
    scale = {branch.terminal: branch.drawn / branch.ohms for branch in found}
    lines = contacts.correct(pixel, found, ("vcore", "b"))
    assert resistance(lines, "Rw4") == pytest.approx(
        374123 * scale["VCORE__label2xt8"] * scale["VCORE__label2xt9"], rel=1e-5)
    assert resistance(lines, "Rw9") == 95.9711


def test_unchanged_copy_is_the_netlist():
    pixel = subckt("found")
    found = contacts.branches(pixel, T5)
    contacts.drawn_ohms(found, 14)
    assert contacts.correct(pixel, found, ()) == pixel.lines


# --------------------------------------------------------------------------
# Run folders
# --------------------------------------------------------------------------

def run_folder(tmp_path, log="ifinal_alone_ua = 384.8\nifinal_edge_ua = 384.8\n"):
    folder = tmp_path / "spec/settle/ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* settle\n.include cells.spice\n.end\n")
    (folder / "cells.spice").write_text((CASES / "found.spice").read_text())
    (folder / "run.log").write_text(log)
    return folder


@pytest.mark.parametrize("copied, holds", [(9.282, True), (9.284, False), (9.184, True), (9.182, False)])
def test_unchanged_copy_must_repeat_signoff(copied, holds):
    signed = dict.fromkeys(contacts.FIGURES, 9.233)
    figures = {"signoff": signed, "unchanged": dict(signed, overshoot_pct=copied)}
    if holds:
        contacts.repeats(figures)
    else:
        with pytest.raises(contacts.ContactError, match="overshoot_pct.*does not repeat"):
            contacts.repeats(figures)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(contacts.ContactError, match="no run.sp"):
        contacts.check(tmp_path / "absent", tmp_path / "out", POINT)


def test_unreadable_signoff_output_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "settle_alone.txt").write_text("time i(vjunction)\n0 garbled\n")
    with pytest.raises(contacts.ContactError, match="signoff's run"):
        contacts.check(tmp_path, tmp_path / "out", POINT)


def test_unreadable_simulation_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name="run": None)
    with pytest.raises(contacts.ContactError, match="no log"):
        contacts.simulate("* settle\n.end\n", "* cells\n", tmp_path / "copy")
