# ==========================================================================
# dc.py : ON currents along the column, spread, drop and OFF current
# ==========================================================================

import re
from pathlib import Path

from scout_pixel.figures.column_tile import currents
from scout_pixel.layout.tile import PIXELS
from scout_pixel.waves import MeasureError, figure, read_log

T1_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def read_raw(path):
    """Node voltages of an ASCII ngspice operating point, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no operating point at {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path} is not an ASCII operating point") from error
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 3 or not words[0].isdigit():
            raise MeasureError(f"{path}: '{line}' is not a variable of the operating point")
        names.append(words[1].lower())
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise MeasureError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    return dict(zip(names, values))


def t1_sources(netlist, pixel):
    """VDDA nodes at the sources of a pixel's t1 in the extracted tile, or
    None where the tile instantiates led_pixel and the pixel's VDDA is the
    tile's own node."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasureError(f"no netlist at {path}")
    body = []
    inside = False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:2] == [".subckt", "column_tile"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            body.append(words)
    if not body:
        raise MeasureError(f"{path} holds no column_tile")
    if any(words[-1:] == ["led_pixel"] for words in body if words and words[0][:1] in "xX"):
        return None
    gate = re.compile(rf"^VSOURCE_{pixel}(__|$)")
    node_a = re.compile(rf"^xpixel_{pixel}_a(__|$)")
    found = set()
    for words in body:
        if len(words) < 6 or words[0][:1] not in "xX" or words[5] != T1_MODEL:
            continue
        drain, control, source = words[1:4]
        if not gate.match(control):
            continue
        for outer, inner in ((source, drain), (drain, source)):
            if node_a.match(inner) and outer.startswith("VDDA"):
                found.add(outer)
    if not found:
        raise MeasureError(f"no t1 of pixel {pixel} in {path}")
    return sorted(found)


def vdda_drop(folder, pixel=PIXELS - 1, instance="xtile"):
    """Feed VDDA minus the mean VDDA at the last pixel's t1 sources, in mV."""
    nodes = t1_sources(Path(folder) / "cells.spice", pixel)
    if nodes is None:
        return 0.0
    voltages = read_raw(Path(folder) / "dc_on.raw")
    feed = voltages.get("v(vdda)", voltages.get("vdda"))
    if feed is None:
        raise MeasureError("the operating point holds no vdda")
    local = []
    for node in nodes:
        name = f"{instance}.{node}".lower()
        value = voltages.get(f"v({name})", voltages.get(name))
        if value is None:
            raise MeasureError(f"the operating point holds no {name}")
        local.append(value)
    return (feed - sum(local) / len(local)) * 1e3


def figures(folder):
    folder = Path(folder)
    found = read_log(folder / "run.log")
    ion = currents(found, "ion")
    first, last = ion[0], ion[-1]
    return {
        "ion_min_ua":         min(ion),
        "ion_max_ua":         max(ion),
        "ion_last_ua":        last,
        "spread_pct":         abs(first - last) / first * 100.0,
        "vdda_drop_mv":       vdda_drop(folder),
        "vdda_drop_first_mv": vdda_drop(folder, pixel=0),
        "ioff_na":            figure(found, "ioff_na"),
        "generator_ua":       figure(found, "generator_ua"),
        "pixels_ua":          sum(ion),
    }
