# ==========================================================================
# variants.py : power-up attempts of rz_pixel as scratch configurations
# ==========================================================================

import re
import sys
from pathlib import Path

CELLS   = Path("cells")
BENCHES = Path("benches/rz_pixel")
CONFIG  = Path("signoff/rz_pixel.toml")
OUT     = Path("build/var")
NAMES   = ("dc", "settle", "rz", "supply", "powerup")



# --------------------------------------------------------------------------
# Netlist edits
# --------------------------------------------------------------------------

def add_hold(pixel, bias):
    bias = re.sub(r"(\.subckt rz_bias .*VBOOST)", r"\1 HOLD", bias)
    pixel = re.sub(r"(\.subckt rz_pixel .*VBOOST)", r"\1 HOLD", pixel)
    return pixel, bias


def append(pixel, lines):
    return pixel.replace(".ends rz_pixel", "\n".join(lines) + "\n\n.ends rz_pixel")


def clamps(pixel, nodes=("D", "A")):
    lines = ["* power-up clamps, on while the generator holds"]
    for side in "AB":
        for node in nodes:
            lines.append(f"Xclamp{node.lower()}_{side}_0 {node}_{side} HOLD VSS VSS "
                         "sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5")
    return append(pixel, lines)


def anode_clamp(pixel):
    lines = ["* anode clamp to VOFF, on while the generator holds"]
    for side in "AB":
        lines.append(f"Xclampo_{side}_0 ANODE_{side} HOLD VOFF VSS "
                     "sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5")
    return append(pixel, lines)


def well_on_d(pixel, area=180.0, perimeter=56.0):
    # t3 in an n-well of its own on node D, with the well's junction to the
    # substrate as a kit diode of the well's estimated area and perimeter
    pixel = re.sub(r"^(Xt3_([AB])_\d+ \S+ \S+ D_[AB]) VDDA", r"\1 D_\2", pixel, flags=re.M)
    lines = ["* n-well of t3 to the substrate"]
    for side in "AB":
        lines.append(f"Xwell_{side}_0 VSS D_{side} sky130_fd_pr__model__parasitic__diode_pd2nw "
                     f"area={area} perim={perimeter}")
    return append(pixel, lines)


def fingers(pixel, device, count):
    for side in "AB":
        lines = [x for x in pixel.splitlines() if re.match(rf"^X{device}_{side}_\d+ ", x)]
        body = lines[0].split(" ", 1)[1]
        new = "\n".join(f"X{device}_{side}_{k} {body}" for k in range(count))
        pixel = pixel.replace("\n".join(lines), new)
    return pixel


def width(pixel, device, value):
    return re.sub(rf"^(X{device}_[AB]_\d+ .*) w=[\d.]+", rf"\g<1> w={value}", pixel, flags=re.M)


def drop(pixel, pattern):
    return "\n".join(x for x in pixel.splitlines() if not re.match(pattern, x)) + "\n"


# --------------------------------------------------------------------------
# Attempts
# --------------------------------------------------------------------------

def attempt1(pixel):
    return clamps(pixel)


def attempt2(pixel):
    return fingers(well_on_d(attempt1(pixel)), "t7", 8)


def with_well(t7, t4=2):
    return lambda pixel: fingers(fingers(well_on_d(attempt1(pixel)), "t7", t7), "t4", t4)


# name: (hold port, clamps a cell on the hold line, netlist edit)
VARIANTS = {
    "noboost":  (False, 0, lambda pixel: drop(pixel, r"^X(t1b|sw|lsn|lsp)_")),
    "att1":     (True, 4, attempt1),
    "att2":     (True, 4, attempt2),
    "att3a":    (True, 4, lambda pixel: fingers(attempt2(pixel), "t4", 1)),
    "att3b":    (True, 4, lambda pixel: width(fingers(attempt2(pixel), "t4", 1), "t4", 2.5)),
    "att3c":    (True, 6, lambda pixel: anode_clamp(attempt2(pixel))),
    "att3d":    (True, 4, lambda pixel: fingers(attempt1(pixel), "t4", 1)),
    "att3e":    (True, 4, with_well(t7=2, t4=1)),
    "att3f":    (True, 4, with_well(t7=16, t4=2)),
    "att3g":    (True, 4, with_well(t7=16, t4=1)),
    "att3":     (True, 4, with_well(t7=12, t4=1)),
}


# --------------------------------------------------------------------------
# Netlists, benches and configuration of a variant
# --------------------------------------------------------------------------

def write(name):
    hold, row_clamps, edit = VARIANTS[name]
    pixel = (CELLS / "rz_pixel.spice").read_text()
    bias = (CELLS / "rz_bias.spice").read_text()
    if hold:
        pixel, bias = add_hold(pixel, bias)
    pixel = edit(pixel)

    folder = OUT / name
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    (folder / "rz_pixel.spice").write_text(pixel)
    (folder / "rz_bias.spice").write_text(bias)

    for bench in NAMES:
        deck = (BENCHES / f"{bench}.sp").read_text()
        deck = deck.replace(".include cells/", f".include {folder}/")
        if hold:
            deck = re.sub(r"(vboost) rz_bias$", r"\1 hold rz_bias", deck, flags=re.M)
            deck = re.sub(r"^(x(?:dut|agg\d+) .*?\S*boost\d*) ", r"\1 hold ", deck, flags=re.M)
            if bench == "powerup":
                load = ("* hold line: clamp gates of 31 more cells\n"
                        f"xholdload vss hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 "
                        f"m={31 * row_clamps} mult={31 * row_clamps}\n")
                deck = deck.replace("xbias vdda", load + "xbias vdda", 1)
        (folder / "benches" / f"{bench}.sp").write_text(deck)

    config = CONFIG.read_text().split("[[fault]]")[0]
    config = config.replace("cells/rz_", f"{folder}/rz_")
    config = config.replace('deck = "benches/rz_pixel/', f'deck = "{folder}/benches/')
    if hold:
        config = config.replace("VBOOST ROW", "VBOOST HOLD ROW")
        config = config.replace('VCASC VBOOST"', 'VCASC VBOOST HOLD"')
    Path(f"signoff/var_{name}.toml").write_text(config)


if __name__ == "__main__":
    for name in sys.argv[1:] or VARIANTS:
        write(name)
        print(f"signoff/var_{name}.toml")
