# ==========================================================================
# test_row_edge_line.py : copied row edge against 32 real pixels
# ==========================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from scout_pixel import spice
from scout_pixel.figures import row_edge

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"copied": ROOT / "benches/settle.sp", "real": ROOT / "tests/cases/settle_32.sp"}


def run(name, folder):
    corner = spice.corners(ROOT / "signoff/led_pixel.limits.toml")["tt"]
    text = DECKS[name].read_text().replace(".include cells/", f".include {ROOT}/cells/")
    title, body = text.split("\n", 1)
    spice.run(title + "\n" + spice.header(corner) + body, folder / name, name="run")
    return folder / name


@pytest.mark.long
def test_copied_row_edge_matches_real_pixels(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = {name: pool.submit(run, name, tmp_path) for name in DECKS}
        found = row_edge.compare(folders["copied"].result(), folders["real"].result())
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build/row_edge_line.txt").write_text(
        "\n".join(f"{name:26s} {value:.6g}" for name, value in found.items()) + "\n")
    assert not row_edge.misses(found)
