# ==========================================================================
# trace.py : terminal currents of rz_pixel at the power-up peaks
# ==========================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from scout_pixel.figures import powerup as pixel
from scout_pixel.waves import read_table, vector

DEVICES = "t1b|t1|t2|t3|t4|t7|cc|sw|t5|t6|cn|ccl|rc|clampd|clampa|clampo|lsn|lsp"
TWO     = ("cn", "ccl")
NODES   = ("a", "d", "cl", "b", "nb", "sel", "ctrl")
SHOWN   = ("t1", "t2", "t3", "t4", "t7", "cc", "t1b", "sw", "clampd", "clampa")


# --------------------------------------------------------------------------
# Split terminals
# --------------------------------------------------------------------------

def split(cells):
    # every terminal of a device group of rz_pixel reaches its net through
    # one 0 V source, whose current flows into the group
    lines, sources, inside = [], [], False
    for line in cells.splitlines():
        if line.lower().startswith(".subckt rz_pixel"):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            lines.extend(sources)
            inside = False
        match = re.match(rf"^X({DEVICES})_([AB])_(\d+)\s+(.*)$", line) if inside else None
        if match:
            group, side, index, rest = match.groups()
            fields = rest.split()
            count = 2 if group in TWO else 3 if group == "rc" else 4
            names = "pm" if count == 2 else "pmb" if count == 3 else "dgsb"
            nets = []
            for net, name in zip(fields[:count], names):
                tag = f"{group}{side}{name}"
                source = f"vs_{tag} {net} s_{tag} 0"
                if source not in sources:
                    sources.append(source)
                nets.append(f"s_{tag}")
            line = f"X{group}_{side}_{index} " + " ".join(nets + fields[count:])
        lines.append(line)
    if not sources:
        raise ValueError("no device of rz_pixel to split")
    return "\n".join(lines) + "\n", sorted(set(re.findall(r"^(vs_\S+)", "\n".join(sources), re.M)))


def run(run_folder, out):
    run_folder, out = Path(run_folder), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    cells, sources = split((run_folder / "cells.spice").read_text())
    (out / "cells.spice").write_text(cells)

    deck = (run_folder / "run.sp").read_text()
    head, rest = deck.split(".control", 1)
    hold = "v(hold)" if "hold rz_bias" in deck else "v(xbias.hold)"
    voltages = [f"v(xdut.{node}_{side})" for side in "ab" for node in NODES]
    voltages += ["v(vdda)", "v(vcore)", "v(en)", "v(row)", hold, "v(anode_a)", "v(anode_b)"]
    currents = ["i(vjunction_a)", "i(vjunction_b)"] + [f"i(v.xdut.{name.lower()})" for name in sources]

    # the two supply orders of the bench, without its dc sweeps
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for order in ("a", "b"):
        if order == "b":
            control += ["alterparam order_b = 1", "reset"]
        control += ["tran 0.2n 920n 0 0.5n",
                    f"wrdata trace_{order}_v.txt " + " ".join(voltages),
                    f"wrdata trace_{order}_i.txt " + " ".join(currents)]
    (out / "trace.sp").write_text(head + "\n".join(control + [".endc"]) + rest.split(".endc", 1)[1])
    subprocess.run(["ngspice", "-b", "trace.sp"], cwd=out, stdout=subprocess.DEVNULL,
                   stderr=subprocess.DEVNULL, check=True)


# --------------------------------------------------------------------------
# Peaks
# --------------------------------------------------------------------------

def report(out):
    out = Path(out)
    for order in ("a", "b"):
        volts = read_table(out / f"trace_{order}_v.txt")
        amps = read_table(out / f"trace_{order}_i.txt")
        time = vector(volts, "time")
        dark = pixel.dark(vector(volts, "v(vdda)"), vector(volts, "v(vcore)"), vector(volts, "v(en)"))
        for side in "ab":
            junction = vector(amps, f"i(vjunction_{side})")
            k = int(np.argmax(np.where(dark, junction, -1.0)))
            print(f"order {order} anode {side.upper()}: {junction[k] * 1e9:.4f} nA at {time[k] * 1e9:.1f} ns, "
                  f"VDDA {vector(volts, 'v(vdda)')[k]:.3f} V, VCORE {vector(volts, 'v(vcore)')[k]:.3f} V, "
                  f"anode {vector(volts, f'v(anode_{side})')[k] * 1e6:.1f} uV")
            print("  " + "  ".join(f"{node} {vector(volts, f'v(xdut.{node}_{side})')[k]:.3f}" for node in NODES))
            for group in SHOWN:
                terms = []
                for name in "dgsb":
                    key = f"i(v.xdut.vs_{group}{side}{name})"
                    if key in amps:
                        terms.append(f"{name} {vector(amps, key)[k] * 1e9:+9.1f}")
                if terms:
                    print(f"  {group:7s} nA in: " + "  ".join(terms))


if __name__ == "__main__":
    run(sys.argv[1], sys.argv[2])
    report(sys.argv[2])
