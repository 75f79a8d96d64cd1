# ==========================================================================
# netlist.py : scheme 2 study netlists and line-current deck
# ==========================================================================

import sys
import tomllib
from pathlib import Path

import jinja2

from scout_pixel import design, netlist, rz_benches

STUDY   = Path("study/scheme2")
DEVICES = {"boost": ("select",),
           "bias":  ("srcb_rep1", "srcb_rep2", "srcb_sink", "srcb_gate", "srcb_hold", "srcb_dec")}

# rz bench with the sensed line currents written beside the junctions
BENCHES  = Path("benches/rz_pixel")
RZ_DECK  = BENCHES / "rz.sp"
RZ_WRITE = "v(force_a) v(xdut.ctrl_a) v(xdut.ctrl_b) v(vcore)"
RZ_LINES = (" i(vsense_source) i(vsense_casc) i(vsense_boost)"
            " v(vsource) v(vcasc) v(vboost)")


def point(path=STUDY / "rz_pixel.toml", base=design.DESIGN):
    data = tomllib.loads(Path(path).read_text())
    for section, names in DEVICES.items():
        for name in names:
            design._device(data[section], name, copies=section == "bias")
    found = design.load(base)
    return {"pixel": found["pixel"], "bias": found["bias"] | data["bias"],
            "boost": data["boost"], "logic": data["logic"]}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader([STUDY / "templates", netlist.TEMPLATES]),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def lines_deck(text):
    if text.count(RZ_WRITE) != 2:
        raise SystemExit(f"{RZ_DECK}: expected two wrdata lines ending in {RZ_WRITE!r}")
    text = text.replace(RZ_WRITE, RZ_WRITE + RZ_LINES)
    return text.replace("* rz : return-to-zero sequence of rz_pixel",
                        "* rz_lines : return-to-zero sequence of rz_pixel with its line currents", 1)


def study_deck(text, cells):
    # signoff compares the ports of the included cells with the schematics
    for cell in netlist.RZ_CELLS:
        line = f".include cells/{cell}.spice"
        if text.count(line) != 1:
            raise SystemExit(f"bench does not include {line!r} exactly once")
        text = text.replace(line, f".include {cells}/{cell}.spice")
    return text


def decks(folder):
    written = []
    cells = Path(folder) / "cells"
    benches = Path(folder) / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    for bench in rz_benches.BENCHES:
        path = benches / f"{bench}.sp"
        path.write_text(study_deck((BENCHES / f"{bench}.sp").read_text(), cells))
        written.append(path)
    lines = lines_deck(RZ_DECK.read_text())
    for path, text in ((benches / "rz_lines.sp", study_deck(lines, cells)),
                       (benches / "rz_lines_scheme3.sp", lines)):
        path.write_text(text)
        written.append(path)
    return written


def main(folder=STUDY):
    found = point()
    written = []
    for cell in netlist.RZ_CELLS:
        path = Path(folder) / "cells" / f"{cell}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(environment().get_template(f"{cell}.spice.j2").render(**found))
        written.append(path)
    written += decks(folder)
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
