# ==========================================================================
# test_supply_line.py : copied aggressors against 32 real pixels
# ==========================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from scout_pixel import spice
from scout_pixel.figures import supply
from scout_pixel.waves import figure, read_log, read_table, vector

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"copies": ROOT / "benches/supply.sp", "real": ROOT / "tests/cases/supply_32.sp"}
AGREEMENT_PP = 0.5


def run(name, folder):
    corner = spice.corners(ROOT / "signoff/led_pixel.limits.toml")["tt"]
    text = DECKS[name].read_text().replace(".include cells/", f".include {ROOT}/cells/")
    title, body = text.split("\n", 1)
    spice.run(title + "\n" + spice.header(corner) + body, folder / name, name=name,
              timeout=3600)
    reference = figure(read_log(folder / name / f"{name}.log"), "ion_op_ua") * 1e-6
    shifts = {}
    for waves, _, _ in supply.RUNS.values():
        table = read_table(folder / name / waves)
        shifts[waves] = supply.shifts(vector(table, "time"), vector(table, "i(vjunc_dut)"), reference)
    return shifts


@pytest.fixture(scope="module")
def both_decks(tmp_path_factory):
    # both decks once for the module, each with its two runs
    folder = tmp_path_factory.mktemp("supply_line")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, name, folder) for name in DECKS}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.long
@pytest.mark.parametrize("waves", [waves for waves, _, _ in supply.RUNS.values()])
def test_copied_aggressors_match_real_ones(both_decks, waves):
    (starts, copies), (_, real) = both_decks["copies"][waves], both_decks["real"][waves]
    difference = copies - real
    worst = int(np.argmax(np.abs(difference)))
    report = "\n".join(f"{start * 1e9:7.1f} ns  copies {c:+8.3f} %  real {r:+8.3f} %"
                       for start, c, r in zip(starts, copies, real))
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / f"supply_line_{Path(waves).stem}.txt").write_text(report + "\n")
    assert abs(difference[worst]) <= AGREEMENT_PP, (
        f"{waves}, symbol at {starts[worst] * 1e9:.1f} ns: copies {copies[worst]:+.3f} %, "
        f"real {real[worst]:+.3f} %")
