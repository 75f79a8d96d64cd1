# ==========================================================================
# crossings.py : dc and settle benches at the range's crossings
# ==========================================================================

import argparse
import dataclasses
import datetime
import itertools
import json
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scout_pixel import spice
from scout_pixel.figures import dc, settle
from scout_pixel.waves import MeasureError, figure, read_log

CELLS = ("led_bias", "led_pixel")
BENCHES = ("dc", "settle")
RESULTS = Path("doc/crossings.json")
SCRATCH = Path("build/crossings")
WORKERS = 2

# --------------------------------------------------------------------------
# Crossings
# --------------------------------------------------------------------------
# The three sign-off corners come first, to compare with signoff's runs.
# Then every combination of the range's ends for ss and ff devices, the
# crossings of the brief first, and a few skewed ones. The kit's sf section
# slows the PMOS devices (t5 of the kick, t1 to t3) and fs speeds them up.
VDDA = (3.135, 3.3)
VCORE = (1.71, 1.89)
TEMPS = (-40, 85)
RESCAP = ("low", "high")
FIRST = (
    ("ss", -40, "high", 3.135, 1.71),
    ("ff", 85, "low", 3.135, 1.71),
    ("ff", 85, "high", 3.3, 1.89),
    ("ss", -40, "low", 3.3, 1.71),
    ("ss", 85, "high", 3.135, 1.71),
    ("ff", -40, "low", 3.3, 1.89),
)
SKEWED = (
    ("sf", -40, "high", 3.135, 1.71),
    ("sf", 85, "high", 3.135, 1.71),
    ("fs", -40, "low", 3.3, 1.89),
    ("fs", 85, "low", 3.3, 1.89),
    ("fs", 85, "low", 3.135, 1.71),
)


def name_of(process, temp, rescap, vdda, vcore):
    heat = "cold" if temp < 0 else "hot"
    return f"{process}_{heat}_rc{rescap}_{round(vdda * 1000)}_{round(vcore * 1000)}"


def crossing(process, temp, rescap, vdda, vcore):
    return {"name": name_of(process, temp, rescap, vdda, vcore), "process": process,
            "temp": temp, "res": rescap, "cap": rescap, "vdd": vdda, "params": {"vcore": vcore}}


def crossings(limits=spice.LIMITS):
    found = [dataclasses.asdict(corner) for corner in spice.corners(limits).values()]
    grid = [(process, *point) for process in ("ss", "ff")
            for point in itertools.product(TEMPS, RESCAP, VDDA, VCORE)]
    for entry in (*FIRST, *[point for point in grid if point not in FIRST], *SKEWED):
        found.append(crossing(*entry))
    return found


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def netlists(root, schematic=False):
    # the extracted cells when both exist, else the schematics
    extracted = {cell: root / "build/extracted" / f"{cell}.spice" for cell in CELLS}
    if not schematic and all(path.is_file() for path in extracted.values()):
        return "extracted", extracted
    return "schematic", {cell: root / "cells" / f"{cell}.spice" for cell in CELLS}


def deck(text, corner, cells):
    title, body = text.split("\n", 1)
    for cell, path in cells.items():
        line = f".include cells/{cell}.spice"
        if line not in body:
            raise spice.SpiceError(f"deck has no line '{line}'")
        body = body.replace(line, f".include {path}")
    return title + "\n" + spice.header(spice.Corner(**corner)) + body


def measure(bench, folder):
    if bench == "dc":
        found = read_log(Path(folder) / "run.log")
        return {"ion_ua": dc.figures(folder)["ion_ua"],
                "ioff_na": figure(found, "ioff_na"),
                "anode_off_mv": figure(found, "anode_off_mv")}
    found = settle.figures(folder)
    keys = ("err_3ns_pct", "overshoot_pct", "err_3ns_alone_pct", "err_3ns_edge_pct",
            "overshoot_alone_pct", "overshoot_edge_pct", "node_a_margin_mv")
    return {key: found[key] for key in keys}


def run_crossing(corner, root, cells, scratch, made, reuse=False):
    # (figures, the run that made them); reuse takes the figures of an
    # earlier run of the same decks
    saved = scratch / corner["name"] / "figures.json"
    decks = {bench: deck((root / "benches" / f"{bench}.sp").read_text(), corner, cells)
             for bench in BENCHES}
    if reuse and saved.is_file():
        earlier = json.loads(saved.read_text())
        if earlier.get("decks") == decks and "made" in earlier:
            return earlier["figures"], earlier["made"]
    values = {}
    for bench in BENCHES:
        folder = scratch / corner["name"] / bench
        spice.run(decks[bench], folder, name="run")
        values[bench] = measure(bench, folder)
    saved.write_text(json.dumps({"decks": decks, "figures": values, "made": made}))
    return values, made


# --------------------------------------------------------------------------
# Limits
# --------------------------------------------------------------------------

def rows(path=spice.LIMITS):
    # the single-run rows of the dc and settle benches
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no limits file at {path}")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise spice.SpiceError(f"{path}: {error}") from error
    found = [row for row in specs
             if row.get("figure", "").split(".")[0] in BENCHES and "samples" not in row]
    if not found:
        raise spice.SpiceError(f"{path} has no row of the benches {', '.join(BENCHES)}")
    return found


def value_of(values, row):
    bench, name = row["figure"].split(".", 1)
    if name not in values.get(bench, {}):
        raise MeasureError(f"no figure {row['figure']}")
    return values[bench][name]


def margin(value, row):
    # distance to the nearer limit, negative past it
    if "min" not in row and "max" not in row:
        raise spice.SpiceError(f"row {row['name']} has no limit")
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(results, row):
    # (crossing, value, margin) with the least margin; earlier crossing on a tie
    if not results:
        raise MeasureError("no crossing has results")
    scored = [(margin(value_of(values, row), row), index, name)
              for index, (name, values) in enumerate(results.items())]
    least, _, name = min(scored)
    return name, value_of(results[name], row), least


def misses(results, limits):
    return [(row["name"], name, value_of(values, row))
            for row in limits for name, values in results.items()
            if margin(value_of(values, row), row) < 0]


# --------------------------------------------------------------------------
# Study
# --------------------------------------------------------------------------

def git(root, *words):
    return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True,
                          check=True).stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scout_pixel crossings")
    parser.add_argument("--schematic", action="store_true", help="simulate the schematic netlists")
    parser.add_argument("--only", nargs="+", help="crossing names to run")
    parser.add_argument("--reuse", action="store_true", help="take figures of earlier identical runs")
    parser.add_argument("--out", type=Path, default=RESULTS)
    parser.add_argument("--scratch", type=Path, default=SCRATCH, help="run folder")
    arguments = parser.parse_args(argv)

    root = Path.cwd()
    kind, cells = netlists(root, arguments.schematic)
    chosen = crossings()
    if arguments.only:
        unknown = set(arguments.only) - {entry["name"] for entry in chosen}
        if unknown:
            raise spice.SpiceError(f"no crossing named {', '.join(sorted(unknown))}")
        chosen = [entry for entry in chosen if entry["name"] in arguments.only]
    limits = rows()

    started = datetime.datetime.now(datetime.timezone.utc)
    commit = git(root, "rev-parse", "--short", "HEAD")
    changed = git(root, "status", "--short", "--", "cells", "benches", "scout_pixel", "design")
    made = {"commit": commit, "date": started.strftime("%Y-%m-%d %H:%M UTC")}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {entry["name"]: pool.submit(run_crossing, entry, root, cells,
                                           arguments.scratch.resolve(), made, arguments.reuse)
                for entry in chosen}
        done = {name: job.result() for name, job in jobs.items()}
    results = {name: values for name, (values, _) in done.items()}

    # results
    summary = {
        "generator": "python3 -m scout_pixel crossings",
        "command": "python3 -m scout_pixel crossings " + " ".join(argv or []),
        "commit": commit,
        "changed": changed,
        "started": started.strftime("%Y-%m-%d %H:%M UTC"),
        "netlist": kind,
        "ngspice": (subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
                    .splitlines() or [""])[1].strip(" *"),
        "crossings": [dict(entry, figures=done[entry["name"]][0], made=done[entry["name"]][1])
                      for entry in chosen],
        "worst": {row["name"]: dict(zip(("crossing", "value", "margin"), worst(results, row)))
                  for row in limits},
        "misses": [dict(zip(("row", "crossing", "value"), miss)) for miss in misses(results, limits)],
    }
    arguments.out.write_text(json.dumps(summary, indent=1) + "\n")
    for entry in summary["crossings"]:
        shown = "  ".join(f"{value_of(entry['figures'], row):9.3f}" for row in limits)
        print(f"{entry['name']:28s} {shown}")
    for miss in summary["misses"]:
        print(f"miss: {miss['row']} at {miss['crossing']}: {miss['value']:.3f}")
    print(f"wrote {arguments.out} ({kind} netlists)")
    return 0
