# ==========================================================================
# test_layout_split.py : split layout writer against the drawing before it
# ==========================================================================

import copy
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import tarfile
from pathlib import Path

import klayout.db as db
import pytest

from scout_pixel import design, layout, layout_bias

ROOT    = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests/fixtures/layout_split.json"
DESIGN  = ROOT / "design/led_pixel.toml"
CELLS   = {"led_pixel": layout.Pixel, "led_bias": layout_bias.Bias}
RECORD  = "PYTHONPATH=. python3 tests/test_layout_split.py"

# Both trees are built in their own interpreter, so that each imports its
# own writer.
BUILD = """
import sys
from pathlib import Path
from scout_pixel import design, layout, layout_bias
point = design.load(Path(sys.argv[1]))
out = Path(sys.argv[2])
for module, name in ((layout, "led_pixel"), (layout_bias, "led_bias")):
    module.write_tcl(point, out / f"{name}.tcl", gds=out / f"{name}.gds")
    layout.run_magic(out / f"{name}.tcl", out / f"{name}.gds")
print(Path(layout.__file__).resolve())
"""


class Mirrored(layout.Pixel):
    # led_pixel placed once, mirrored about its own right edge
    def place(self, tcl, origin=(0.0, 0.0), mirror=False):
        return super().place(tcl, (self.width, 0.0), True)


@pytest.fixture(scope="module")
def point():
    return design.load(DESIGN)


def digests(point):
    return {name: hashlib.sha256(cell(copy.deepcopy(point)).draw().encode()).hexdigest()
            for name, cell in CELLS.items()}


def shapes(text, width=None):
    # rect and pin boxes in nm, reflected about x = width / 2 when given
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("rect", "pin"):
            continue
        head = words[:2] if words[0] == "rect" else words[:3]
        x0, y0, x1, y1 = (round(float(word) * 1000) for word in words[len(head):len(head) + 4])
        if width is not None:
            x0, x1 = round(width * 1000) - x1, round(width * 1000) - x0
        found.append((*head, x0, y0, x1, y1, *words[len(head) + 4:]))
    return sorted(found)


def placements(text):
    # kit cells by name: centre or origin in nm and, for the MIM and the
    # logic cell, whether mirrored; the MOS and resistor cells keep their orientation
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            name, x, y = words[1], words[3], words[4]
            flip = False if words[2] == layout.MIM_MODEL else None
        elif words[:1] == ["mim"]:
            name, x, y, flip = words[1], words[4], words[5], True
        elif words[:1] == ["place"]:
            name, x, y, flip = words[2], words[4], words[5], words[3].endswith("h")
        else:
            continue
        found[name] = (round(float(x) * 1000), round(float(y) * 1000), flip)
    return found


def differences(before, after):
    # shapes of each layer of the flattened top cells, XOR by KLayout
    first, second = db.Layout(), db.Layout()
    first.read(str(before))
    second.read(str(after))
    assert first.dbu == second.dbu
    assert first.top_cell().name == second.top_cell().name
    layers = sorted({(info.layer, info.datatype) for drawing in (first, second)
                     for info in drawing.layer_infos()})
    assert layers, f"no layers in {before}"
    found = {}
    for key in layers:
        regions, texts = [], []
        for drawing in (first, second):
            shapes_of = drawing.top_cell().begin_shapes_rec(drawing.layer(*key))
            regions.append(db.Region(shapes_of))
            texts.append(sorted((text.string, text.x, text.y)
                                for text in db.Texts(shapes_of).each()))
        count = (regions[0] ^ regions[1]).count()
        if count or texts[0] != texts[1]:
            found[key] = (count, texts[0] != texts[1])
    return found, len(layers)


def mirrored_differences(plain, mirrored, width):
    first, second = db.Layout(), db.Layout()
    first.read(str(plain))
    second.read(str(mirrored))
    # mirror about the x axis, then turn by 180 degrees: x goes to width - x
    flip = db.ICplxTrans(1.0, 180.0, True, round(width / first.dbu), 0)
    layers = sorted({(info.layer, info.datatype) for drawing in (first, second)
                     for info in drawing.layer_infos()})
    assert layers, f"no layers in {plain}"
    found = {}
    for key in layers:
        expected = db.Region(first.top_cell().begin_shapes_rec(first.layer(*key))).transformed(flip)
        drawn = db.Region(second.top_cell().begin_shapes_rec(second.layer(*key)))
        count = (expected ^ drawn).count()
        if count:
            found[key] = count
    return found, len(layers)


# --------------------------------------------------------------------------
# Tcl digests
# --------------------------------------------------------------------------

def test_tcl_matches_recorded_digest(point):
    recorded = json.loads(FIXTURE.read_text())
    assert digests(point) == recorded["sha256"], f"re-record with {RECORD} if the change is meant"


def test_mirrored_subpixel_reflects_every_shape(point):
    plain = layout.Pixel(copy.deepcopy(point))
    text = plain.draw()
    mirrored = Mirrored(copy.deepcopy(point)).draw()
    assert shapes(mirrored) == shapes(text, plain.width)
    before, after = placements(text), placements(mirrored)
    assert before.keys() == after.keys()
    for name, (x, y, flip) in before.items():
        turned = None if flip is None else not flip
        assert after[name] == (round(plain.width * 1000) - x, y, turned), name
    assert re.search(r"^place \S+ U1 90 ", text, re.M)
    assert re.search(r"^place \S+ U1 90h ", mirrored, re.M)


# --------------------------------------------------------------------------
# GDS by Magic, XOR by KLayout
# --------------------------------------------------------------------------

def build(tree, out):
    out.mkdir(parents=True)
    env = dict(os.environ, PYTHONPATH=str(tree))
    done = subprocess.run([sys.executable, "-c", BUILD, str(DESIGN), str(out)], cwd=tree, env=env,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    assert Path(done.stdout.split()[-1]).is_relative_to(tree), done.stdout


@pytest.mark.long
def test_gds_unchanged_by_split(tmp_path):
    commit = json.loads(FIXTURE.read_text())["reference_commit"]
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", commit], capture_output=True,
                             check=True, timeout=120).stdout
    reference = tmp_path / "reference"
    with tarfile.open(fileobj=io.BytesIO(archive)) as tar:
        tar.extractall(reference, filter="data")
    assert not (reference / "scout_pixel/layout").is_dir(), f"{commit} is already split"

    build(reference, tmp_path / "before")
    build(ROOT, tmp_path / "after")
    for name in CELLS:
        found, layers = differences(tmp_path / "before" / f"{name}.gds",
                                    tmp_path / "after" / f"{name}.gds")
        assert layers > 10
        assert found == {}, name


@pytest.mark.long
def test_mirrored_subpixel_gds(point, tmp_path):
    out = tmp_path / "mirrored"
    out.mkdir()
    for name, cell in (("plain", layout.Pixel), ("mirrored", Mirrored)):
        layout.write_tcl(copy.deepcopy(point), out / f"{name}.tcl", out / f"{name}.gds", cell=cell)
        layout.run_magic(out / f"{name}.tcl", out / f"{name}.gds")
    width = layout.Pixel(copy.deepcopy(point)).width
    found, layers = mirrored_differences(out / "plain.gds", out / "mirrored.gds", width)
    assert layers > 10
    assert found == {}


# --------------------------------------------------------------------------
# Fixture generator
# --------------------------------------------------------------------------

def record(commit=None):
    if not Path(layout.__file__).resolve().is_relative_to(ROOT):
        raise SystemExit(f"scout_pixel comes from {layout.__file__}, run as {RECORD}")
    old = json.loads(FIXTURE.read_text()) if FIXTURE.is_file() else {}
    entry = {
        "written_by":       RECORD,
        "reference_commit": commit or old["reference_commit"],
        "sha256":           digests(design.load(DESIGN)),
    }
    FIXTURE.write_text(json.dumps(entry, indent=2) + "\n")
    print(f"wrote {FIXTURE}")


if __name__ == "__main__":
    record(*sys.argv[1:2])
