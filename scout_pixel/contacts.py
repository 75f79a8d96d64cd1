# ==========================================================================
# contacts.py : settle at ss_cold with t5 contacts as drawn
# ==========================================================================

import argparse
import json
import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from scout_pixel import design, spice
from scout_pixel.figures import settle
from scout_pixel.waves import MeasureError

SIGNOFF_RUN = Path("build/signoff/led_pixel")
OUT         = Path("build/contacts")
CORNER      = "ss_cold"
CELL        = "led_pixel"
FIGURES     = ("err_3ns_pct", "overshoot_pct", "err_3ns_alone_pct", "err_3ns_edge_pct")

# p-diffusion contact cuts of the kit
CUT              = 0.17
CUT_SPACE        = 0.17
CUT_ENCLOSURE    = 0.06
CUT_OHMS         = 585.0

# t5 is told by its model and size, within the 1 % that LVS allows
SIZE_TOLERANCE   = 0.01

# What Magic's resistance extraction puts between the met1 port and the
# terminal of a lone stripe, by cut count (sizing study, section 7.2). Only
# the design's count was measured, so another count stops the check.
LONE_STRIPE_OHMS = {14: 195.5}

# A terminal whose star differs from the lone stripe by more than this
# carries more than the contact model, and its wiring share is not known.
STAR_TOLERANCE   = 20.0

# The unchanged copy must give signoff's figure back within this.
REPEAT_TOLERANCE = 0.05

# Nets of the kick path, by their schematic name
SUPPLY_NET = "vcore"
OUTPUT_NET = "b"

# copies simulated, by the t5 terminals whose contacts are set as drawn
VARIANTS = {
    "unchanged": (),
    "sources":   (SUPPLY_NET,),
    "drawn":     (SUPPLY_NET, OUTPUT_NET),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


class ContactError(Exception):
    pass


# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------

def number(word):
    match = NUMBER.match(word.strip())
    if not match:
        raise ContactError(f"'{word}' is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ContactError(f"'{word}' is not a finite number")
    return value


def base_net(net):
    # x1/n extracts as x1_n, and rc's other pieces of NET as NET__*
    return net.split("__", 1)[0].lower()


@dataclass
class Resistor:
    index: int
    name:  str
    ends:  tuple
    ohms:  float


@dataclass
class Transistor:
    name:   str
    nets:   tuple
    model:  str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    lines:       list
    start:       int
    end:         int
    resistors:   list
    transistors: list


def statements(lines):
    # (first line index, last line index, joined text) of every statement
    joined = []
    for index, raw in enumerate(lines):
        text = raw.strip()
        if text.startswith("+") and joined:
            first, _, before = joined[-1]
            joined[-1] = (first, index, before + " " + text[1:].strip())
        else:
            joined.append((index, index, text))
    return joined


def read_subckt(text, cell=CELL):
    lines = text.splitlines()
    start = end = None
    resistors, transistors = [], []
    for first, last, statement in statements(lines):
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                start = first
            continue
        if keyword == ".ends":
            end = last
            break
        if keyword.startswith("r"):
            if len(words) < 4:
                raise ContactError(f"line {first + 1}: resistor {words[0]} has no value")
            try:
                ohms = number(words[3].split("=", 1)[-1])
            except ContactError as error:
                raise ContactError(f"line {first + 1}: resistor {words[0]}: {error}") from error
            if ohms <= 0:
                raise ContactError(f"line {first + 1}: resistor {words[0]} is {ohms:g} ohm")
            resistors.append(Resistor(first, words[0], (words[1], words[2]), ohms))
        elif keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(plain) == 5:
                transistors.append(Transistor(words[0], tuple(plain[:4]), plain[4], params))
    if start is None:
        raise ContactError(f"no subckt {cell} in the netlist")
    if end is None:
        raise ContactError(f"subckt {cell} has no .ends")
    return Subckt(lines, start, end, resistors, transistors)


# --------------------------------------------------------------------------
# t5 branches
# --------------------------------------------------------------------------

def cuts(width):
    # contact cuts along one stripe of a device of this width
    return int(math.floor((width - 2 * CUT_ENCLOSURE - CUT) / (CUT + CUT_SPACE) + 1e-9)) + 1


@dataclass
class Branch:
    device:   str
    side:     str
    terminal: str
    star:     list
    ohms:     float
    drawn:    float = 0.0


def is_t5(device, t5):
    if device.model != t5["model"]:
        return False
    try:
        width = number(device.params.get("w", "nan"))
        length = number(device.params.get("l", "nan"))
    except ContactError as error:
        raise ContactError(f"device {device.name} has an unreadable w or l") from error
    return (abs(width - t5["w"]) <= SIZE_TOLERANCE * t5["w"]
            and abs(length - t5["l"]) <= SIZE_TOLERANCE * t5["l"])


def multiplicity(device):
    words = [device.params[key] for key in ("m", "mult") if key in device.params]
    count = 1.0
    for word in words:
        count *= number(word)
    if count != int(count) or count < 1:
        raise ContactError(f"device {device.name} has a multiplicity of {count:g}")
    return int(count)


def branches(subckt, t5):
    """The star of resistors at each source and drain terminal of t5, with
    the star's resistance (its far ends shorted together)."""
    found = [device for device in subckt.transistors if is_t5(device, t5)]
    fingers = sum(multiplicity(device) for device in found)
    if fingers != t5["nf"]:
        raise ContactError(f"found {fingers} t5 fingers ({t5['model']}, w {t5['w']:g}, "
                           f"l {t5['l']:g}) in {CELL}, the design point has {t5['nf']}")
    if any(multiplicity(device) != 1 for device in found):
        raise ContactError("t5 is extracted with merged fingers, which share their contact stripes")

    result = []
    for device in found:
        drain, _, source, _ = device.nets
        ends = {base_net(drain): drain, base_net(source): source}
        if set(ends) != {SUPPLY_NET, OUTPUT_NET}:
            raise ContactError(f"t5 device {device.name} joins {drain} and {source}, "
                               f"not {SUPPLY_NET.upper()} and {OUTPUT_NET.upper()}")
        for side in (SUPPLY_NET, OUTPUT_NET):
            terminal = ends[side]
            star = [resistor for resistor in subckt.resistors if terminal in resistor.ends]
            if not star:
                raise ContactError(f"t5 device {device.name}: no resistor at its {side.upper()} "
                                   f"terminal {terminal}, so the netlist has no rc extraction")
            strange = [resistor.name for resistor in star
                       if {base_net(end) for end in resistor.ends} != {side}]
            if strange:
                raise ContactError(f"t5 terminal {terminal}: resistors {', '.join(strange)} "
                                   f"leave the net {side.upper()}")
            ohms = 1.0 / sum(1.0 / resistor.ohms for resistor in star)
            result.append(Branch(device.name, side, terminal, star, ohms))

    terminals = [branch.terminal for branch in result]
    if len(set(terminals)) != len(terminals):
        raise ContactError("two t5 fingers share a terminal net, unlike the lone stripes measured")
    return result


def drawn_ohms(found, count):
    """Takes the contact model's excess out of each star: what is left of
    the lone stripe's figure is wiring, and the drawn cuts come in."""
    if count not in LONE_STRIPE_OHMS:
        raise ContactError(f"t5 stripes have {count} cuts, and only "
                           f"{', '.join(map(str, sorted(LONE_STRIPE_OHMS)))} were measured on a lone stripe")
    lone = LONE_STRIPE_OHMS[count]
    for branch in found:
        if abs(branch.ohms - lone) > STAR_TOLERANCE:
            raise ContactError(f"t5 {branch.side.upper()} terminal {branch.terminal} of "
                               f"{branch.device}: {branch.ohms:.1f} ohm, not the contact model's "
                               f"{lone:g} ohm within {STAR_TOLERANCE:g} ohm")
        branch.drawn = branch.ohms - lone + CUT_OHMS / count


def correct(subckt, found, sides):
    """Scales every star on the given sides to its drawn resistance, so the
    split of its current between the wiring nodes is kept, and returns the
    new lines."""
    scale = {branch.terminal: branch.drawn / branch.ohms
             for branch in found if branch.side in sides}

    # a resistor between two terminals passes both contacts
    lines = list(subckt.lines)
    for resistor in subckt.resistors:
        factor = 1.0
        for end in resistor.ends:
            factor *= scale.get(end, 1.0)
        if factor == 1.0:
            continue
        words = lines[resistor.index].split()
        if len(words) < 4:
            raise ContactError(f"resistor {resistor.name} continues on another line")
        value = words[3].split("=", 1)
        words[3] = (value[0] + "=" if len(value) == 2 else "") + f"{resistor.ohms * factor:.6g}"
        lines[resistor.index] = " ".join(words)
    return lines


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def settle_folder(run):
    folder = Path(run) / "spec" / "settle" / CORNER
    for name in ("run.sp", "cells.spice", "run.log"):
        if not (folder / name).is_file():
            raise ContactError(f"no {name} in {folder}: run the sign-off first (make signoff)")
    return folder


def simulate(deck, cells, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    spice.run(deck, folder, name="run")
    try:
        found = settle.figures(folder)
    except MeasureError as error:
        raise ContactError(f"{folder}: {error}") from error
    return {name: found[name] for name in FIGURES}


def repeats(figures):
    for name in FIGURES:
        copied, signed = figures["unchanged"][name], figures["signoff"][name]
        if abs(copied - signed) > REPEAT_TOLERANCE:
            raise ContactError(f"{name}: the unchanged copy gives {copied:.3f}, signoff {signed:.3f}, "
                               f"so the copied deck does not repeat signoff's run")


def check(run=SIGNOFF_RUN, out=OUT, point=design.DESIGN):
    started = time.monotonic()
    source = settle_folder(run)
    t5 = design.load(point)["pixel"]["t5"]
    count = cuts(t5["w"])

    text = (source / "cells.spice").read_text(errors="replace")
    subckt = read_subckt(text)
    found = branches(subckt, t5)
    drawn_ohms(found, count)
    copies = {key: "\n".join(correct(subckt, found, sides)) + "\n"
              for key, sides in VARIANTS.items()}

    deck = (source / "run.sp").read_text(errors="replace")
    if not re.search(r"^\.include\s+cells\.spice\s*$", deck, re.MULTILINE):
        raise ContactError(f"{source / 'run.sp'} does not include cells.spice")
    try:
        signed = settle.figures(source)
    except MeasureError as error:
        raise ContactError(f"signoff's run in {source}: {error}") from error

    # unchanged and corrected copies, one thread each
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {key: pool.submit(simulate, deck, copy, out / key) for key, copy in copies.items()}
        figures = {"signoff": {name: signed[name] for name in FIGURES}}
        figures.update({key: job.result() for key, job in jobs.items()})

    repeats(figures)

    return {
        "corner": CORNER,
        "netlist": str(source / "cells.spice"),
        "cuts": count,
        "lone_stripe_ohms": LONE_STRIPE_OHMS[count],
        "drawn_ohms": CUT_OHMS / count,
        "branches": [{"device": branch.device, "net": branch.side.upper(),
                      "terminal": branch.terminal, "extracted_ohms": branch.ohms,
                      "drawn_ohms": branch.drawn} for branch in found],
        "figures": figures,
        "seconds": time.monotonic() - started,
    }


# --------------------------------------------------------------------------
# Report
# --------------------------------------------------------------------------

ROWS = (("signoff", "signoff, extracted"),
        ("unchanged", "copy, unchanged"),
        ("sources", "copy, t5 sources as drawn"),
        ("drawn", "copy, t5 sources and drains as drawn"))


def report(result):
    lines = [f"t5 stripes: {result['cuts']} cuts, {result['drawn_ohms']:.1f} ohm in parallel, "
             f"{result['lone_stripe_ohms']:g} ohm extracted on a lone stripe",
             f"{'device':8s} {'net':6s} {'terminal':24s} {'extracted':>10s} {'drawn':>8s}"]
    for branch in result["branches"]:
        lines.append(f"{branch['device']:8s} {branch['net']:6s} {branch['terminal']:24s} "
                     f"{branch['extracted_ohms']:10.1f} {branch['drawn_ohms']:8.1f}")
    lines.append(f"settle at {result['corner']:28s} " + " ".join(f"{name:>18s}" for name in FIGURES))
    for key, label in ROWS:
        values = result["figures"][key]
        lines.append(f"{label:38s} " + " ".join(f"{values[name]:18.3f}" for name in FIGURES))
    lines.append(f"{result['seconds']:.1f} s")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scout_pixel contacts")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF_RUN, help="run folder of the sign-off")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the copies and their runs")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.signoff, arguments.out)
    except (spice.SpiceError, design.DesignError) as error:
        raise ContactError(str(error)) from error
    (arguments.out / "contacts.json").write_text(json.dumps(result, indent=1) + "\n")
    print(report(result))
    print(f"wrote {arguments.out / 'contacts.json'}")
    return 0
