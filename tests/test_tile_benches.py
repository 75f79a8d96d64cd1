# ==========================================================================
# test_tile_benches.py : column_tile decks, committed and hinted
# ==========================================================================

import re
from pathlib import Path

import pytest

from scout_pixel import design, tile_benches

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def decks():
    point = design.load(ROOT / "design/led_pixel.toml")
    return {bench: tile_benches.render(point, bench) for bench in tile_benches.BENCHES}


def anode_hints(text):
    return dict(re.findall(r"^\.nodeset v\(anode_(\d+)\)=(\S+) v\(junction_\1\)=\S+$", text, re.M))


@pytest.mark.parametrize("bench", tile_benches.BENCHES)
def test_committed_deck_current(decks, bench):
    committed = (ROOT / "benches/column_tile" / f"{bench}.sp").read_text()
    assert decks[bench] == committed, f"benches/column_tile/{bench}.sp is stale: run make benches"


@pytest.mark.parametrize("bench", tile_benches.BENCHES)
def test_every_pixel_and_line_hinted(decks, bench):
    text = decks[bench]
    assert "noopiter" not in text
    assert len(anode_hints(text)) == 32
    hints = tile_benches.HINTS
    assert f".nodeset v(vsource)={hints['vsource']} v(vcasc)={hints['vcasc']}" in text


def test_dc_hints_the_last_pixel_off(decks):
    hints = anode_hints(decks["dc"])
    assert hints["31"] == "{2.27*(1-last_off)}"
    assert {hints[str(index)] for index in range(31)} == {"2.27"}


def test_settle_hints_every_pixel_off_before_the_edge(decks):
    assert set(anode_hints(decks["settle"]).values()) == {"{2.27*(1-row_start)}"}


def test_supply_hints_every_pixel_on(decks):
    assert set(anode_hints(decks["supply"]).values()) == {"2.27"}


def test_hints_near_the_led_at_the_on_current():
    # the LED's own law at the 384 uA target, against the tt hint
    from math import log
    from scout_pixel import benches
    values = benches.values(design.load(ROOT / "design/led_pixel.toml"))
    anode = float(values["led_nvt"]) * log(384e-6 / float(values["led_is"])) - 2.75
    assert tile_benches.HINTS["anode"] == pytest.approx(anode, abs=0.05)
