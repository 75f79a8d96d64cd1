# ==========================================================================
# causes.py : split of the droop dip, plain ngspice variants of one run
# ==========================================================================
# Copies the deck and cells of a finished supply run (signoff sim) and edits
# them: ideal lines referred to VDDA, ccl to VDDA, droop or toggling alone.
# Run as python3 -m study.supply_droop.causes RUN_FOLDER OUT [VARIANT...]
# from the project's root, so that scout_pixel comes from this tree.

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scout_pixel.figures import supply
from scout_pixel.waves import figure, read_log, read_table, vector

JOBS = 3


def op_values(run):
    table = read_table(run / "supply.txt")
    return {name: float(vector(table, f"v({name})")[0]) for name in ("vsource", "vcasc", "vdda")}


def ideal(deck, line, offset):
    deck = deck.replace(f"xbias vdda vcore vss vcore iref vsource vcasc led_bias",
                        f"xbias vdda vcore vss vcore iref vsource vcasc led_bias\n"
                        f"b{line}_id {line}_id 0 v = v(vdda) - {offset:.7f}")
    sense = "s0" if line == "vsource" else "c0"
    deck = deck.replace(f"vsense_{sense} {line} ", f"vsense_{sense} {line}_id ")
    deck = re.sub(rf"^(fcopy_{sense[0]}\s+){line}\b", rf"\g<1>{line}_id", deck, flags=re.M)
    nets = deck.split("xdut ", 1)
    head, rest = nets[0], nets[1]
    line_end = rest.index("\n")
    rest = rest[:line_end].replace(f" {line} ", f" {line}_id ") + rest[line_end:]
    return head + "xdut " + rest


def variants(deck, cells, values):
    offset = {name: values["vdda"] - values[name] for name in ("vsource", "vcasc")}
    found = {"base": (deck, cells)}
    found["vcasc_ideal"] = (ideal(deck, "vcasc", offset["vcasc"]), cells)
    found["vsource_ideal"] = (ideal(deck, "vsource", offset["vsource"]), cells)
    found["both_ideal"] = (ideal(ideal(deck, "vcasc", offset["vcasc"]), "vsource",
                                 offset["vsource"]), cells)
    found["ccl_vdda"] = (deck, re.sub(r"^(X\S+ \S+) VSS\S* (sky130_fd_pr__cap_mim_m3_1 l=9\.85)",
                                      r"\1 VDDA \2", cells, flags=re.M))
    found["droop_only"] = (re.sub(r"^vagg_col .*$", "vagg_col agg_col 0 {vcore}", deck,
                                  flags=re.M), cells)
    found["toggle_only"] = (re.sub(r"^vdda .*$", "vdda vdda 0 {vdd}", deck, flags=re.M), cells)
    for scale in (4, 8):
        found[f"dec{scale}"] = (deck, decoupled(cells, scale))
    found["ccl_half"] = (deck, re.sub(
        r"^(X\S+) (\S+) (VSS\S*) sky130_fd_pr__cap_mim_m3_1 l=9\.85 w=9\.85",
        r"\1 \2 \3 sky130_fd_pr__cap_mim_m3_1 l=6.96 w=6.96\n\1b \2 VDDA sky130_fd_pr__cap_mim_m3_1 l=6.96 w=6.96",
        cells, flags=re.M))
    found["rc2_ccl30"] = (deck, re.sub(
        r"^(X\S+) (\S+) (VSS\S*) sky130_fd_pr__cap_mim_m3_1 l=9\.85 w=9\.85",
        r"\1 \2 \3 sky130_fd_pr__cap_mim_m3_1 l=8.22 w=8.22\n\1b \2 VDDA sky130_fd_pr__cap_mim_m3_1 l=5.33 w=5.33",
        re.sub(r"(res_xhigh_po_0p35) l=0\.71$", r"\1 l=1.42", cells, flags=re.M), flags=re.M))
    return found


def decoupled(cells, scale):
    # the generator's MOS decoupling of both lines, scale times as many units
    def more(match):
        units = int(match.group(2)) * scale
        return f"{match.group(1)}m={units} mult={units}"
    return re.sub(r"^(X\S+ VDDA (?:VSOURCE|VCASC) VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 .* l=10 )"
                  r"m=(\d+) mult=\d+", more, cells, flags=re.M)


def figures(folder):
    # the study's decks hold one run, so the product's two-run figures do not apply
    reference = figure(read_log(folder / "run.log"), "ion_op_ua") * 1e-6
    largest, found = supply.run_figures(folder, "supply.txt", reference)
    return {"ion_shift_pct": largest} | found


def run(folder):
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=open(folder / "run.log", "w"),
                   stderr=subprocess.STDOUT, check=True)
    return folder.name, figures(folder)


def main(source, out, *names):
    source, out = Path(source), Path(out)
    deck = (source / "run.sp").read_text()
    deck = re.sub(r"^cd .*$", "", deck, flags=re.M)
    cells = (source / "cells.spice").read_text()
    init = next(p / "spice/.spiceinit" for p in source.parents if (p / "spice/.spiceinit").exists())
    chosen = variants(deck, cells, op_values(source))
    folders = []
    for name, (text, netlist) in chosen.items():
        if names and name not in names:
            continue
        folder = out / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        (folder / "cells.spice").write_text(netlist)
        (folder / ".spiceinit").write_text(init.read_text())
        folders.append(folder)
    with ThreadPoolExecutor(JOBS) as pool:
        for name, found in pool.map(run, folders):
            print(f"{name:14s} " + " ".join(f"{k}={v:.4g}" for k, v in found.items()), flush=True)


if __name__ == "__main__":
    main(*sys.argv[1:])
