# ==========================================================================
# sweep.py : brute Ccomp sweep in plain ngspice
# ==========================================================================

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scout_pixel import batch, characterise, design, equations, netlist, refine, spice

DECK      = Path("benches/ccomp_sweep.sp")
RESULT    = Path("design/ccomp_sweep.json")
RUNS      = Path("build/sweep")
GENERATOR = "python3 -m scout_pixel sweep"
STEP      = 0.25
WORKERS   = 2

LINE = re.compile(r"^sweep: ccomp_l (\S+) ion_ua (\S+) err_3ns_pct (\S+) overshoot_pct (\S+)\s*$")


class SweepError(design.DesignError):
    pass


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def lengths(point, characterised):
    low, high = refine.ccomp_bounds(point, characterised)
    first = math.floor(low / STEP) * STEP
    count = int(math.ceil((high - first) / STEP - 1e-9)) + 1
    return [round(first + STEP * index, 2) for index in range(count)]


def run_lengths(point, characterised):
    # the grid, then the design point's own length for the comparison with the record
    return lengths(point, characterised) + [point["pixel"]["ccomp"]["l"]]


def render(point, characterised):
    shaped = batch.parametric(point, ["ccomp_l"])
    # the replicas follow t1 and t2 of the design point itself; parallel
    # fingers are merged as in the batches, so that a reset stays short
    cells = batch.merge_parallel(batch.with_diffusion(netlist.render(shaped, "led_bias")
                                                      + netlist.render(shaped, "led_pixel")))
    led = equations.led_fit()
    template = netlist.environment().get_template("ccomp_sweep.sp.j2")
    return template.render(
        cells=cells, lengths=run_lengths(point, characterised), iref_ua=point["bias"]["iref_ua"],
        led_is=f"{led.saturation_current:.6e}", led_nvt=f"{led.emission_voltage:.6f}",
        led_c_ff=f"{equations.LED_COUNT * equations.LED_CAPACITANCE * 1e15:.1f}",
        off_ns=batch.OFF_NS, on_ns=batch.ON_NS, edge_ps=batch.EDGE_PS, step_ps=batch.STEP_PS,
        settle_ns=f"{batch.SETTLE_NS:g}", row_copies=batch.ROW_COPIES)


def write(point, characterised, path=DECK):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(point, characterised))
    return path


# --------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------

def read(log, expected):
    rows, done = [], False
    for line in log.splitlines():
        stripped = line.strip()
        if stripped == "sweep: done":
            done = True
            continue
        if not stripped.startswith("sweep:"):
            continue
        match = LINE.match(stripped)
        if not match:
            raise SweepError(f"unreadable sweep line {stripped!r}")
        try:
            values = [float(group) for group in match.groups()]
        except ValueError as error:
            raise SweepError(f"unreadable sweep line {stripped!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"sweep line holds a value that is not a number: {stripped!r}")
        rows.append(dict(zip(("ccomp_l", "ion_ua", "err_3ns_pct", "overshoot_pct"), values)))
    if not done:
        raise SweepError("the sweep did not finish")
    found = [row["ccomp_l"] for row in rows]
    if len(found) != len(expected) or any(abs(a - b) > 1e-9 for a, b in zip(found, expected)):
        raise SweepError(f"the sweep printed lengths {found}, expected {expected}")
    return rows


def limit():
    return refine.SETTLE_LIMIT - refine.SETTLE_MARGIN


def best_point(values, by_corner, bar=None):
    """Smallest length that holds settling and overshoot under the bar at
    every corner: the least Ccomp by the refinement's own rule."""
    bar = limit() if bar is None else bar
    for index, length in enumerate(values):
        if all(rows[index]["err_3ns_pct"] <= bar and rows[index]["overshoot_pct"] <= bar
               for rows in by_corner.values()):
            return length
    return None


def centred_point(values, by_corner):
    """Length of the least worst-corner settling or overshoot figure."""
    def worst(index):
        return max(max(rows[index]["err_3ns_pct"], rows[index]["overshoot_pct"])
                   for rows in by_corner.values())
    return values[min(range(len(values)), key=lambda index: (worst(index), index))]


def load(path=RESULT):
    data = design.generated_record(path, GENERATOR, SweepError,
                                   f"no sweep result at {path}: run make sweep")
    for key in ("step_um", "lengths_um", "corners", "best_um"):
        if key not in data:
            raise SweepError(f"{path} has no {key}")
    values = data["lengths_um"]
    for corner, rows in data["corners"].items():
        if not isinstance(rows, list) or len(rows) != len(values):
            raise SweepError(f"{path}: corner {corner} does not hold one row a length")
    if data["best_um"] != best_point(values, data["corners"], data.get("bar_pct")):
        raise SweepError(f"{path}: best_um does not follow from its rows")
    return data


def within_step(chosen, data):
    best = data["best_um"]
    if best is None:
        raise SweepError("no swept length holds both settle rows at every corner")
    return abs(chosen - best) <= data["step_um"] + 1e-9


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def run(point, characterised, runs, deck=DECK):
    deck = Path(deck)
    if not deck.is_file():
        raise SweepError(f"no sweep deck at {deck}")
    text = deck.read_text()
    if text != render(point, characterised):
        raise SweepError(f"{deck} is stale against the design point: run make sweep")
    values = run_lengths(point, characterised)
    corners = refine.corner_set()
    logic = spice.cell_subckt(point["pixel"]["logic"]["cell"])

    def one(corner):
        composed = (f"* ccomp_sweep at {corner.name}\n" + corner.header() + logic + text)
        result = spice.run(composed, Path(runs) / corner.name, "ccomp_sweep",
                           timeout=60 + 60 * len(values))
        return corner.name, read(result.log, values)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = dict(pool.map(one, corners))
    by_corner = {name: rows[:-1] for name, rows in found.items()}
    chosen = {name: rows[-1] for name, rows in found.items()}
    return values[:-1], by_corner, chosen


def main(design_path=design.DESIGN, runs=None, deck=DECK, path=RESULT):
    runs = RUNS if runs is None else Path(runs)
    point = design.load(design_path)
    characterised = characterise.load()
    write(point, characterised, deck)
    print(f"wrote {deck}")
    try:
        values, by_corner, chosen = run(point, characterised, runs, deck)
    except spice.SpiceError as error:
        raise SweepError(str(error)) from error
    per_um = (characterise.accumulation_ff_um2(characterised)
              * point["pixel"]["ccomp"]["w"] * point["pixel"]["ccomp"]["nf"])
    data = {
        "generated_by": GENERATOR,
        "deck": str(deck),
        "design_point": str(design_path),
        "step_um": STEP,
        "ccomp_ff_per_um": round(per_um, 3),
        "bar_pct": limit(),
        "rule": "best_um is the smallest length whose err_3ns_pct and overshoot_pct "
                "are under bar_pct at every corner; centred_um has the least worst-corner figure",
        "lengths_um": values,
        "corners": {name: [{key: round(value, 4) for key, value in row.items()} for row in rows]
                    for name, rows in by_corner.items()},
        "best_um": best_point(values, by_corner),
        "centred_um": centred_point(values, by_corner),
        "chosen_um": point["pixel"]["ccomp"]["l"],
        "chosen_rows": {name: {key: round(value, 4) for key, value in row.items()}
                        for name, row in chosen.items()},
    }
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    load(path)
    for index, length in enumerate(values):
        cells = "  ".join(f"{name} {rows[index]['err_3ns_pct']:6.2f} {rows[index]['overshoot_pct']:6.2f}"
                          for name, rows in by_corner.items())
        print(f"L {length:6.2f} um {length * per_um:6.1f} fF  {cells}")
    print(f"best {data['best_um']} um, centred {data['centred_um']} um, "
          f"chosen {data['chosen_um']} um, step {STEP} um")
    print(f"wrote {path}")
    return data
