# ==========================================================================
# refine.py : design point from batch ngspice runs
# ==========================================================================

import itertools
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from scout_pixel import batch, characterise, crossings, design, equations, layout, spice

RECORD    = Path("design/led_pixel.refine.json")
BENCHMARK = Path("design/led_pixel.benchmark.json")
RUNS      = Path("build/refine")
GENERATOR = "python3 -m scout_pixel refine"
CORNERS   = ("tt", "ss_cold", "ff_hot")

# Two crossings of the operating range beyond the sign-off corners, the
# ones nearest the settle limit in the crossings study: the under-kick at ff
# devices with both supplies low, and the overkick at ss devices with VCORE
# high. Only the two settle rows are held there.
CROSSINGS     = ("ff_hot_rclow_3135_1710", "ss_cold_rchigh_3300_1890")
CROSSING_ROWS = ("settling", "overshoot")

# Search
SEED        = 20240611
POPSIZE     = 4
GENERATIONS = 50
NAMES       = ("t1_w", "t1_l", "t2_w", "t2_l", "t3_w", "ccomp_l", "mpcasc_w", "iref_ua")

# Bounds in um and uA; Ccomp's length comes from its capacitance range.
# t1 keeps its 12 fingers and never passes the 10 um of the bias-line
# remedy, because its gate-drain capacitance carries every neighbour's
# kick onto VSOURCE and the supply bench is not in the cost.
BOUNDS = {
    "t1_w":     (4.0, 10.0),
    "t1_l":     (0.5, 1.5),
    "t2_w":     (4.0, 14.0),
    "t2_l":     (0.5, 1.2),
    "t3_w":     (4.0, 12.0),
    "mpcasc_w": (5.0, 25.0),
    "iref_ua":  (360.0, 440.0),
}
CCOMP_RANGE = (0.5, 1.3)
GRID        = 0.05

# The schematic has no wiring. After extraction the pixel loses about 3.4 %
# of its ON current to its own VDDA wiring (5 mV over 13 ohm); the far
# pixel's 5.3 mV strap is already in the batch.
WIRING_LOSS_PCT  = 3.4
CENTRE_WEIGHT    = 0.05

# The drawn area moves in steps of whole rows and bands, so the gate area
# breaks its ties; it weighs less than any missed row.
GATE_WEIGHT      = 0.1

# Margins on the rows that the transient judges
ION_MARGIN_PCT   = 2.0
SETTLE_MARGIN    = 2.0
KICK_MARGIN_V    = 0.025
T2_MARGIN_V      = 0.025
SETTLE_LIMIT     = 10.0
FAILED_COST      = 100.0


class RefineError(design.DesignError):
    pass


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:  str
    about: str
    scale: float

    def margin(self, figures):
        return ROW_MARGINS[self.name](figures)


def extracted_ion(figures):
    """Near and far ON current less the wiring of the extracted pixel."""
    keep = 1 - WIRING_LOSS_PCT / 100
    return figures["ion_near_ua"] * keep, figures["ion_far_ua"] * keep


def _ion_margin(figures):
    low = equations.ION_MIN_UA * (1 + ION_MARGIN_PCT / 100)
    high = equations.ION_MAX_UA * (1 - ION_MARGIN_PCT / 100)
    return min(min(current - low, high - current) for current in extracted_ion(figures))


def centring(figures_by_corner):
    """Distance of the middle of the ON-current spread over the sign-off
    corners from 384 uA, in tenths of the row's half-width."""
    currents = [current for corner, figures in figures_by_corner.items()
                if corner not in CROSSINGS for current in extracted_ion(figures)]
    middle = (max(currents) + min(currents)) / 2
    half_width = (equations.ION_MAX_UA - equations.ION_MIN_UA) / 2
    return abs(middle - equations.ION_UA) / half_width

ROW_MARGINS = {
    "on_current": _ion_margin,
    "settling":   lambda f: SETTLE_LIMIT - SETTLE_MARGIN - f["err_3ns_pct"],
    "overshoot":  lambda f: SETTLE_LIMIT - SETTLE_MARGIN - f["overshoot_pct"],
    "kick":       lambda f: f["kick_room_v"] - KICK_MARGIN_V,
    "t2_droop":   lambda f: f["t2_room_droop_v"] - T2_MARGIN_V,
}

ROWS = (
    Row("on_current", f"near and far ON current less {WIRING_LOSS_PCT} % of wiring, inside "
                      f"345.6 to 422.4 uA less {ION_MARGIN_PCT} %, uA", 1.0),
    Row("settling", f"err_3ns_pct under {SETTLE_LIMIT - SETTLE_MARGIN} %, %", 1.0),
    Row("overshoot", f"overshoot_pct under {SETTLE_LIMIT - SETTLE_MARGIN} %, %", 1.0),
    Row("kick", f"peak of node A {KICK_MARGIN_V * 1e3:.0f} mV below VDDA - Vdsat(t1), V", 0.01),
    Row("t2_droop", f"t2 VSD - Vdsat at VDDA {equations.VDDA_DROOP} V and "
                    f"{equations.ION_MAX_UA} uA at least {T2_MARGIN_V * 1e3:.0f} mV, V", 0.01),
)


def mismatch_margin(tt_figures, t1):
    # the equations' budget, at the candidate's own overdrive
    overdrive = tt_figures["t1_vsg"] - tt_figures["t1_vth"]
    if overdrive <= 0:
        return -equations.MISMATCH_BUDGET
    area = t1["w"] * t1["l"] * t1["nf"]
    return equations.MISMATCH_BUDGET - equations.mismatch_sigma(overdrive, area)


# --------------------------------------------------------------------------
# Cost
# --------------------------------------------------------------------------

AREA_DEVICES = ("t1", "t2", "t3", "t4", "t7", "t5", "t6", "ccomp")
AREA_LIMIT   = 1200.0


def gate_area(point):
    return sum(entry["w"] * entry["l"] * entry["nf"]
               for name, entry in point["pixel"].items() if name in AREA_DEVICES)


def drawn(point):
    """The layout writer's floorplan of the point: (area in um2, None), or
    (None, the reason) when the writer cannot place it. Planning draws
    nothing and takes milliseconds."""
    try:
        pixel = layout.Pixel(point)
    except layout.LayoutError as error:
        return None, str(error)
    return pixel.width * pixel.height, None


def area(point):
    found, reason = drawn(point)
    if found is None:
        raise RefineError(f"the layout writer cannot place the point: {reason}")
    return found


def area_margin(area_um2):
    return AREA_LIMIT - area_um2


def margins(point, figures_by_corner):
    """Margin of every row at every corner, and of the settle rows at the
    crossings, positive when held."""
    table = {corner: {row.name: row.margin(figures) for row in ROWS
                      if corner not in CROSSINGS or row.name in CROSSING_ROWS}
             for corner, figures in figures_by_corner.items()}
    table["tt"]["mismatch"] = mismatch_margin(figures_by_corner["tt"], point["pixel"]["t1"])
    table["tt"]["area"] = area_margin(area(point))
    return table


SCALES = {row.name: row.scale for row in ROWS} | {"mismatch": 0.001, "area": 10.0}


def cost(point, figures_by_corner, reference_area, reference_gate=None):
    """Drawn area over the starting area, plus one and the scaled shortfall for
    every row that misses its margin, so that a candidate holding every
    row always costs less than one that does not. Small terms weigh the
    gate area and centre the ON current, which IREF moves at no cost in
    area."""
    reference_gate = gate_area(point) if reference_gate is None else reference_gate
    total = (area(point) / reference_area + GATE_WEIGHT * gate_area(point) / reference_gate
             + CENTRE_WEIGHT * centring(figures_by_corner))
    for corner, rows in margins(point, figures_by_corner).items():
        for name, value in rows.items():
            if value < 0:
                total += 1.0 + (-value) / SCALES[name]
    return total


# --------------------------------------------------------------------------
# Search
# --------------------------------------------------------------------------

def ccomp_bounds(point, characterised):
    per_um2 = characterise.accumulation_ff_um2(characterised) * 1e-15
    ccomp = point["pixel"]["ccomp"]
    span = ccomp["w"] * ccomp["nf"]
    low = equations.ccomp0(equations.VCORE_RANGE[2]) * CCOMP_RANGE[0]
    high = equations.ccomp0(equations.VCORE_RANGE[0]) * CCOMP_RANGE[1]
    return (round(low / per_um2 / span, 2), round(high / per_um2 / span, 2))


def bounds(point, characterised):
    return {**BOUNDS, "ccomp_l": ccomp_bounds(point, characterised)}


# IREF is set to 0.1 uA and is not a drawn size, so it is only rounded.
CURRENT_GRID = 0.1


def _snap(name, value):
    if name == "iref_ua":
        return round(round(value / CURRENT_GRID) * CURRENT_GRID, 1)
    return round(round(value / GRID) * GRID, 2)


def drawable(values):
    return {name: _snap(name, value) for name, value in values.items()}


def grid_neighbours(values):
    """Every combination of the grid points below and above each size."""
    choices = []
    for name, value in values.items():
        if name == "iref_ua":
            choices.append([(name, _snap(name, value))])
            continue
        low = round(math.floor(value / GRID + 1e-9) * GRID, 2)
        high = round(math.ceil(value / GRID - 1e-9) * GRID, 2)
        choices.append([(name, low)] if low == high else [(name, low), (name, high)])
    return [dict(combination) for combination in itertools.product(*choices)]


def choose_drawable(evaluator, best):
    """The cheapest grid neighbour of the best candidate, so that rounding
    cannot give away a margin that the search held."""
    neighbours = grid_neighbours(best)
    results = evaluator.evaluate(neighbours, "rounding")
    evaluator.rounding = len(neighbours)
    index = min(range(len(neighbours)), key=lambda item: (results[item][0], item))
    evaluator.chosen_cost = results[index][0]
    return neighbours[index]


CCOMP_STEPS = 16


def shorten_ccomp(evaluator, values, low):
    """Ccomp shortened on the grid with every other value held. The drawn
    area is flat in Ccomp, so the search leaves it where it first held
    every row; the cheapest of these holds every row at the least length."""
    lengths = [round(values["ccomp_l"] - GRID * step, 2) for step in range(1, CCOMP_STEPS + 1)]
    candidates = [dict(values, ccomp_l=length) for length in lengths if length >= low]
    if not candidates:
        return values
    results = evaluator.evaluate(candidates, "ccomp_line")
    evaluator.line = len(candidates)
    held = [(value, index) for index, (value, holds, _) in enumerate(results) if holds]
    if not held or min(held)[0] >= evaluator.chosen_cost:
        return values
    return candidates[min(held)[1]]


class Evaluator:
    """Batches of candidates, one ngspice run a corner and batch."""

    def __init__(self, point, corners, runs, reference_area):
        self.point = point
        self.corners = corners
        self.runs = Path(runs)
        self.reference_area = reference_area
        self.reference_gate = gate_area(point)
        self.batches = 0
        self.candidates = 0
        self.simulations = 0
        self.loads = 0
        self.seconds = 0.0
        self.failures = 0
        self.undrawable = 0
        self.rounding = 0
        self.line = 0
        self.chosen_cost = None
        self.best = None
        self.started = time.monotonic()

    def evaluate(self, candidates, label):
        # a point that the layout writer cannot place is never simulated
        placed = [index for index, values in enumerate(candidates)
                  if drawn(batch.apply(self.point, values))[0] is not None]
        self.undrawable += len(candidates) - len(placed)
        runs = {}
        if placed:
            runs = batch.evaluate(self.point, self.corners, [candidates[index] for index in placed],
                                  self.runs / label, NAMES)
        self.loads += len(runs)
        self.seconds += sum(run.seconds for run in runs.values())
        self.simulations += len(placed) * len(runs)
        results = []
        for index, values in enumerate(candidates):
            if index not in placed:
                results.append((FAILED_COST, False, None))
                continue
            outcomes = {name: run.outcomes[placed.index(index)] for name, run in runs.items()}
            point = batch.apply(self.point, values)
            if any(outcome.failure for outcome in outcomes.values()):
                self.failures += 1
                results.append((FAILED_COST, False, None))
                continue
            figures = {name: outcome.figures for name, outcome in outcomes.items()}
            value = cost(point, figures, self.reference_area, self.reference_gate)
            held = all(margin >= 0 for rows in margins(point, figures).values()
                       for margin in rows.values())
            results.append((value, held, figures))
        return results

    def __call__(self, _function, population):
        population = [dict(zip(NAMES, (float(value) for value in member))) for member in population]
        self.batches += 1
        results = self.evaluate(population, f"batch_{self.batches:03d}")
        self.candidates += len(population)
        for (value, _, figures), values in zip(results, population):
            if self.best is None or value < self.best[0]:
                self.best = (value, values, figures)
        held = sum(1 for _, holds, _ in results if holds)
        print(f"batch {self.batches:3d}: {len(population)} candidates, {held} hold every row, "
              f"best cost {self.best[0]:.4f}, {time.monotonic() - self.started:6.1f} s",
              flush=True)
        return [value for value, _, _ in results]


def search(point, characterised, runs, corners):
    limits = bounds(point, characterised)
    start = batch.start_values(point, NAMES)
    reference_area = area(point)
    evaluator = Evaluator(point, corners, runs, reference_area)
    first = np.array([min(max(start[name], limits[name][0]), limits[name][1]) for name in NAMES])
    result = differential_evolution(
        lambda _: 0.0, [limits[name] for name in NAMES], seed=SEED, popsize=POPSIZE,
        maxiter=GENERATIONS, tol=0.0, atol=0.0, polish=False, updating="deferred",
        workers=evaluator, init="latinhypercube", x0=first)
    best = dict(zip(NAMES, (float(value) for value in result.x)))
    return evaluator, limits, start, best


# --------------------------------------------------------------------------
# Checks of a chosen point
# --------------------------------------------------------------------------

MERGE_TOLERANCE = {"ion_near_ua": 0.05, "ion_far_ua": 0.05, "err_3ns_pct": 0.05,
                   "overshoot_pct": 0.05, "kick_room_v": 2e-3, "t2_room_droop_v": 2e-3}


def check_point(point, values, corners, runs, label):
    """The chosen values on the merged and the full netlist, every corner."""
    merged = batch.evaluate(point, corners, [values], Path(runs) / f"{label}_merged", NAMES)
    full = batch.evaluate(point, corners, [values], Path(runs) / f"{label}_full", NAMES,
                          merge=False)
    figures, differences = {}, {}
    for name in merged:
        one, other = merged[name].outcomes[0], full[name].outcomes[0]
        if one.failure or other.failure:
            raise RefineError(f"{label} at {name}: {one.failure or other.failure}")
        figures[name] = other.figures
        differences[name] = {key: abs(one.figures[key] - other.figures[key])
                             for key in MERGE_TOLERANCE}
        for key, limit in MERGE_TOLERANCE.items():
            if differences[name][key] > limit:
                raise RefineError(f"{label} at {name}: merged and full netlists differ in "
                                  f"{key} by {differences[name][key]:.4g}, more than {limit}")
    seconds = sum(run.seconds for run in list(merged.values()) + list(full.values()))
    return figures, differences, seconds


# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

def ccomp_ff(point, characterised):
    ccomp = point["pixel"]["ccomp"]
    return ccomp["w"] * ccomp["l"] * ccomp["nf"] * characterise.accumulation_ff_um2(characterised)


def _rounded(value, digits=5):
    if isinstance(value, dict):
        return {key: _rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_rounded(item, digits) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{digits}g}")
    return value


CHOSEN_DEVICES = {"t1": "pixel", "t2": "pixel", "t3": "pixel", "ccomp": "pixel", "cn": "pixel",
                  "rep1": "bias", "rep2": "bias", "mp_casc": "bias"}


def chosen_sizes(point):
    sizes = {name: {key: point[group][name][key] for key in ("w", "l", "nf")}
             for name, group in CHOSEN_DEVICES.items()}
    sizes["iref_ua"] = point["bias"]["iref_ua"]
    return sizes


def record(evaluator, limits, start, best, chosen, point, figures, differences,
           characterised, first_sizes):
    table = margins(point, figures)
    chosen_ff = ccomp_ff(point, characterised)
    core_minutes = evaluator.seconds / 60.0
    return _rounded({
        "generated_by": GENERATOR,
        "first_sizes": str(first_sizes),
        "optimizer": "scipy.optimize.differential_evolution, latin hypercube start, "
                     "deferred updating, no polish",
        "seed": SEED,
        "popsize": POPSIZE,
        "generations": GENERATIONS,
        "batches": evaluator.batches,
        "candidates": evaluator.candidates,
        "rounding_candidates": evaluator.rounding,
        "ccomp_line_candidates": evaluator.line,
        "failed_candidates": evaluator.failures,
        "undrawable_candidates": evaluator.undrawable,
        "model_loads": evaluator.loads,
        "simulations": evaluator.simulations,
        "ngspice_seconds": evaluator.seconds,
        "simulations_per_core_minute": evaluator.simulations / core_minutes,
        "corners": list(CORNERS),
        "crossings": list(CROSSINGS),
        "crossing_rows": list(CROSSING_ROWS),
        "variables": {name: {"low": limits[name][0], "high": limits[name][1],
                             "start": start[name], "found": best[name],
                             "chosen": chosen[name]} for name in NAMES},
        "rows": {row.name: row.about for row in ROWS}
                | {"mismatch": "sigma of the ON current by the equations' budget, "
                               f"under {equations.MISMATCH_BUDGET * 100} %, at tt",
                   "area": f"the layout writer's floorplan under {AREA_LIMIT} um2, um2"},
        "wiring_loss_pct": WIRING_LOSS_PCT,
        "on_current_extracted_estimate_ua": {corner: extracted_ion(values)
                                             for corner, values in figures.items()},
        "centring": centring(figures),
        "margins": table,
        "figures": {corner: {key: value for key, value in values.items()}
                    for corner, values in figures.items()},
        "merged_against_full": differences,
        "area_um2": {"start": evaluator.reference_area, "chosen": area(point),
                     "limit": AREA_LIMIT},
        "gate_area_um2": {"start": gate_area(design.load(first_sizes)), "chosen": gate_area(point)},
        "ccomp": {
            "chosen_ff": chosen_ff,
            "accumulation_ff_um2": characterise.accumulation_ff_um2(characterised),
            "reference_published_ff": equations.reference_ccomp() * 1e15,
            "ccomp0_ff": equations.ccomp0() * 1e15,
            "chosen_over_ccomp0": chosen_ff / (equations.ccomp0() * 1e15),
            "reference_tuned_ratio": 860.0 / 960.0,
            "note": "reported only, never a pass mark",
        },
        "design_point": chosen_sizes(point),
    })


def load_record(path=RECORD):
    data = design.generated_record(path, GENERATOR, RefineError,
                                   f"no refinement record at {path}")
    for key in ("seed", "candidates", "model_loads", "simulations_per_core_minute",
                "margins", "ccomp", "design_point", "variables"):
        if key not in data:
            raise RefineError(f"{path} has no {key}")
    for key in ("seed", "candidates", "model_loads"):
        if isinstance(data[key], bool) or not isinstance(data[key], int) or data[key] < 1:
            raise RefineError(f"{path}: {key} must be a whole number, not {data[key]!r}")
    return data


def agreement(point, data):
    """Differences between a design point and the record's chosen sizes."""
    found = []
    for name, sizes in data["design_point"].items():
        if name == "iref_ua":
            if point["bias"]["iref_ua"] != sizes:
                found.append(f"iref_ua is {point['bias']['iref_ua']!r} in the design point "
                             f"and {sizes!r} in the record")
            continue
        entry = point[CHOSEN_DEVICES.get(name, "pixel")].get(name)
        if entry is None:
            found.append(f"{name} is missing from the design point")
            continue
        for key, value in sizes.items():
            if entry.get(key) != value:
                found.append(f"{name}.{key} is {entry.get(key)!r} in the design point "
                             f"and {value!r} in the record")
    for corner, rows in data["margins"].items():
        for row, value in rows.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                found.append(f"margin {row} at {corner} is unreadable")
    return found


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def write_point(point, path=design.DESIGN):
    path = Path(path)
    path.write_text(equations.render_point(point["pixel"], point["bias"], "led_pixel.toml",
                                           "design point of led_pixel and led_bias", "refine"))
    design.load(path)
    return path


def corner_set():
    """The sign-off corners of the limits file, then the crossings."""
    corners = spice.corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise RefineError(f"the limits file has no corner {', '.join(missing)}")
    every = {entry["name"]: entry for entry in crossings.crossings()}
    missing = [name for name in CROSSINGS if name not in every]
    if missing:
        raise RefineError(f"the crossings study has no crossing {', '.join(missing)}")
    return [corners[name] for name in CORNERS] + [spice.Corner(**every[name]) for name in CROSSINGS]


def main(first_sizes=equations.FIRST_SIZES, runs=None, path=RECORD, design_path=design.DESIGN):
    runs = RUNS if runs is None else Path(runs)
    point = design.load(first_sizes)
    characterised = characterise.load()
    if characterised["devices"] != characterise.sizes(point):
        raise RefineError("design/characterise.json was made for other sizes: run make characterise")
    corners = corner_set()

    evaluator, limits, start, best = search(point, characterised, runs, corners)
    chosen = choose_drawable(evaluator, best)
    chosen = shorten_ccomp(evaluator, chosen, limits["ccomp_l"][0])
    refined = batch.apply(point, chosen)
    try:
        figures, differences, seconds = check_point(point, chosen, corners, runs, "chosen")
    except (batch.BatchError, spice.SpiceError) as error:
        raise RefineError(str(error)) from error
    evaluator.loads += 2 * len(corners)
    evaluator.seconds += seconds
    evaluator.simulations += 2 * len(corners)

    data = record(evaluator, limits, start, best, chosen, refined, figures, differences,
                  characterised, first_sizes)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    write_point(refined, design_path)
    worst = {corner: min(rows.values()) for corner, rows in data["margins"].items()}
    print(f"chosen {chosen}")
    print(f"area {data['area_um2']['start']:.1f} -> {data['area_um2']['chosen']:.1f} um2, "
          f"least margin per corner {worst}")
    print(f"wrote {path} and {design_path}")
    return data


# --------------------------------------------------------------------------
# Benchmark
# --------------------------------------------------------------------------

BENCHMARK_COUNT     = 8
BENCHMARK_GENERATOR = "python3 -m scout_pixel benchmark"
SPEED_BAR           = 5.0
BENCHMARK_KEYS      = ("ion_near_ua", "err_3ns_pct", "overshoot_pct", "kick_room_v",
                       "t2_room_droop_v")


def load_benchmark(path=BENCHMARK):
    data = design.generated_record(path, BENCHMARK_GENERATOR, RefineError,
                                   f"no benchmark record at {path}: run make benchmark")
    for key in ("corner", "candidates", "tool_seconds", "naive_seconds", "ratio"):
        if key not in data:
            raise RefineError(f"{path} has no {key}")
    for key in ("tool_seconds", "naive_seconds", "ratio"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise RefineError(f"{path}: {key} must be a positive number, not {value!r}")
    if abs(data["naive_seconds"] / data["tool_seconds"] - data["ratio"]) > 0.01 * data["ratio"]:
        raise RefineError(f"{path}: ratio does not follow from its times")
    return data


def benchmark_candidates(point, characterised, count=BENCHMARK_COUNT):
    limits = bounds(point, characterised)
    generator = np.random.default_rng(SEED)
    return [{name: float(generator.uniform(*limits[name])) for name in NAMES}
            for _ in range(count)]


def benchmark(first_sizes=equations.FIRST_SIZES, runs=None, path=BENCHMARK):
    """The same candidates at tt through the tool's batch and through a
    naive loop of one ngspice a candidate, loading the models by .lib and
    the full netlist. One thread each, one after the other."""
    runs = (RUNS / "benchmark") if runs is None else Path(runs)
    point = design.load(first_sizes)
    characterised = characterise.load()
    corner = spice.corners()["tt"]
    candidates = benchmark_candidates(point, characterised)

    start = time.monotonic()
    tool = batch.run_corner(point, corner, candidates, runs / "tool", NAMES)
    tool_seconds = time.monotonic() - start
    print(f"tool: {len(candidates)} candidates in one ngspice run, {tool_seconds:.1f} s", flush=True)

    # the batch alone, without merging the parallel devices
    start = time.monotonic()
    unmerged = batch.run_corner(point, corner, candidates, runs / "tool_full", NAMES, merge=False)
    unmerged_seconds = time.monotonic() - start
    print(f"tool, full netlist: {unmerged_seconds:.1f} s", flush=True)

    naive, naive_seconds = [], 0.0
    for index, values in enumerate(candidates):
        start = time.monotonic()
        run = batch.run_corner(point, corner, [values], runs / f"naive_{index}", NAMES,
                               merge=False, header=corner.lib_header())
        naive_seconds += time.monotonic() - start
        naive.append(run.outcomes[0])
        print(f"naive: candidate {index}, {time.monotonic() - start:.1f} s", flush=True)

    differences = {}
    for key in BENCHMARK_KEYS:
        gaps = []
        for one, other in zip(tool.outcomes + unmerged.outcomes, naive + naive):
            if one.failure or other.failure:
                raise RefineError(f"benchmark candidate failed: {one.failure or other.failure}")
            gaps.append(abs(one.figures[key] - other.figures[key]))
        differences[key] = max(gaps)
    ratio = naive_seconds / tool_seconds
    data = _rounded({
        "generated_by": BENCHMARK_GENERATOR,
        "corner": corner.name,
        "candidates": len(candidates),
        "seed": SEED,
        "tool": "one ngspice run: models from the expanded section, merged netlist, "
                "alterparam and reset a candidate",
        "naive": "one ngspice run a candidate: models through .lib, full netlist",
        "tool_seconds": tool_seconds,
        "naive_seconds": naive_seconds,
        "ratio": ratio,
        "tool_full_netlist_seconds": unmerged_seconds,
        "ratio_without_merge": naive_seconds / unmerged_seconds,
        "largest_figure_difference": differences,
    })
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    print(f"naive {naive_seconds:.1f} s against tool {tool_seconds:.1f} s: {ratio:.1f} times")
    print(f"wrote {path}")
    if ratio < SPEED_BAR:
        raise RefineError(f"the batch is only {ratio:.1f} times faster, less than {SPEED_BAR}")
    return data
