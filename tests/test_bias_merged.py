# ==========================================================================
# test_bias_merged.py : merged against full extraction of led_bias
# ==========================================================================

import re
import subprocess
from pathlib import Path

import pytest

from scout_pixel import extract

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/led_pixel.toml"
ON_CURRENT_PCT = 0.1
SHIFT_PP = 0.05

LINE = re.compile(r"^(\w+) tt: (.*)$")


def figures(output):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            for pair in match.group(2).split(", "):
                name, value = pair.split("=")
                found[f"{match.group(1)}.{name}"] = float(value)
    return found


def simulate(netlist, out):
    done = subprocess.run(
        ["signoff", "sim", CONFIG, "dc", "supply", "--corner", "tt", "--samples", "0",
         "-D", f"bias_extracted={netlist}", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=3600)
    assert done.returncode == 0, done.stdout + done.stderr
    found = figures(done.stdout)
    for name in ("dc.ion_ua", "supply.ion_shift_pct"):
        assert name in found, f"{netlist}: no {name} in\n{done.stdout}"
    return found


@pytest.mark.long
def test_merged_generator_matches_full_extraction(tmp_path):
    full = extract.extract(out=ROOT / extract.FULL, merge=False)
    merged = simulate(extract.MERGED, tmp_path / "merged")
    whole = simulate(full.relative_to(ROOT), tmp_path / "full")
    report = (f"ion_ua            merged {merged['dc.ion_ua']:.4f}  full {whole['dc.ion_ua']:.4f}\n"
              f"ion_shift_pct     merged {merged['supply.ion_shift_pct']:.5f}  "
              f"full {whole['supply.ion_shift_pct']:.5f}\n")
    (ROOT / "build/bias_merged.txt").write_text(report)
    on = abs(merged["dc.ion_ua"] / whole["dc.ion_ua"] - 1.0) * 100.0
    assert on <= ON_CURRENT_PCT, report
    shift = abs(merged["supply.ion_shift_pct"] - whole["supply.ion_shift_pct"])
    assert shift <= SHIFT_PP, report
