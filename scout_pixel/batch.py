# ==========================================================================
# batch.py : candidate batches in one ngspice run a corner
# ==========================================================================

import copy
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from scout_pixel import equations, netlist, spice, waves

# Entries that a candidate may set, as their path in the design point.
# The replicas in the generator follow t1 and t2, and cn follows the width
# of t2 by the equations' neutraliser formula.
VARIABLES = {
    "t1_w":      ("pixel", "t1", "w"),
    "t1_l":      ("pixel", "t1", "l"),
    "t2_w":      ("pixel", "t2", "w"),
    "t2_l":      ("pixel", "t2", "l"),
    "t3_w":      ("pixel", "t3", "w"),
    "ccomp_l":   ("pixel", "ccomp", "l"),
    "mpcasc_w":  ("bias", "mp_casc", "w"),
    "iref_ua":   ("bias", "iref_ua"),
}
FOLLOWERS = {
    ("bias", "rep1"): ("pixel", "t1"),
    ("bias", "rep2"): ("pixel", "t2"),
}

# Settle stimulus and measures; the row edge copies the pixel's line
# currents as the settle bench does
OFF_NS      = 10
ON_NS       = 15
EDGE_PS     = 100
STEP_PS     = 100
SETTLE_NS   = 3.0
STRAP_MV    = 5.3
ROW_COPIES  = 31
WORKERS     = 2
MAX_SECONDS_PER_CANDIDATE = 60

# The schematic netlists carry no diffusion areas. The layout writer's
# extraction gives every finger 0.145 um of diffusion on each side (shared
# between fingers), and without it the settle figures read far too kind.
DIFFUSION_UM = 0.145

FIGURES = ("ion_near_ua", "ion_far_ua", "t1_vdsat", "t1_vth", "t1_vsg", "t1_vsd",
           "t2_vsd_nominal", "t2_vdsat_nominal", "ion_droop_ua", "t2_vsd_droop",
           "t2_vdsat_droop")


class BatchError(Exception):
    pass


# --------------------------------------------------------------------------
# Parameterised netlists
# --------------------------------------------------------------------------

def _set(point, path, value):
    *parents, key = path
    entry = point
    for parent in parents:
        entry = entry[parent]
    entry[key] = value


def _get(point, path):
    for key in path:
        point = point[key]
    return point


def _follow(point):
    for (group, device), (source_group, source) in FOLLOWERS.items():
        for key in ("w", "l"):
            point[group][device][key] = point[source_group][source][key]


def parametric(point, names):
    """A copy of the design point whose chosen entries are .param names,
    with the generator's replicas following t1 and t2 and cn following the
    width of t2. The reference current is a source of the deck, not a cell
    entry, so it stays a number here."""
    point = copy.deepcopy(point)
    for name in names:
        if name not in VARIABLES:
            raise BatchError(f"no variable named {name}")
        if name != "iref_ua":
            _set(point, VARIABLES[name], f"{{{name}}}")
    _follow(point)
    t2 = point["pixel"]["t2"]
    if "t2_w" in names:
        side = "{" + equations.neutraliser_expression("t2_w", t2["nf"]) + "}"
        point["pixel"]["cn"]["w"] = point["pixel"]["cn"]["l"] = side
    return point


def apply(point, values):
    """The design point with the candidate's values, replicas and cn
    following."""
    point = copy.deepcopy(point)
    for name, value in values.items():
        _set(point, VARIABLES[name], value)
    _follow(point)
    if "t2_w" in values:
        point["pixel"]["cn"] = dict(point["pixel"]["cn"],
                                    **equations.neutraliser(point["pixel"]["t2"]))
    return point


def start_values(point, names):
    return {name: _get(point, VARIABLES[name]) for name in names}


INSTANCE = re.compile(r"^(X[A-Za-z0-9]+?)((?:_\d+)+)\s+(.*\bsky130_fd_pr__\S+.*)$")


def merge_parallel(text):
    """Identical kit devices that differ only in their index become one
    instance with m = count. They share every node and every parameter,
    so the merged deck is the same circuit with far fewer instances to
    expand, which is what a reset costs."""
    merged, counts, first = [], {}, {}
    for line in text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            merged.append(line)
            continue
        key = (match.group(1), match.group(3))
        if key in counts:
            counts[key] += 1
            continue
        counts[key] = 1
        first[key] = match.group(1) + match.group(2)
        merged.append(key)
    lines = []
    for item in merged:
        if isinstance(item, tuple):
            name, rest = first[item], item[1]
            lines.append(f"{name} {rest}" + (f" m={counts[item]}" if counts[item] > 1 else ""))
        else:
            lines.append(item)
    return "\n".join(lines) + "\n"


DEVICE_WIDTH = re.compile(r"^X\S+ .*\bsky130_fd_pr__[np]fet_\S+ .*\bw=(\S+)")


def with_diffusion(text, extension=DIFFUSION_UM):
    """Kit devices of our own cells with the diffusion areas and perimeters
    of a finger whose diffusions reach `extension` um from the gate."""
    lines = []
    for line in text.splitlines():
        match = DEVICE_WIDTH.match(line.strip())
        if match and extension > 0 and " ad=" not in line:
            width = match.group(1).strip("{}")
            area = f"{{{width}*{extension:g}}}"
            perimeter = f"{{{width}+{2 * extension:g}}}"
            line += f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cells(point, names, merge=True):
    shaped = parametric(point, names)
    logic = shaped["pixel"]["logic"]["cell"]
    text = with_diffusion(netlist.render(shaped, "led_bias") + netlist.render(shaped, "led_pixel"))
    return spice.cell_subckt(logic) + (merge_parallel(text) if merge else text)


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def _number(value):
    return f"{float(value):.6g}"


def guess(vdd):
    anode = equations.anode_voltage(equations.ION_UA)
    room = equations.headroom(vdd)
    node_a = vdd - room.t1
    vcasc = node_a - equations.PFET_T2.threshold - equations.T2_OVERDRIVE
    return {"vsource": _number(vdd - equations.PFET_T1.threshold - equations.T1_OVERDRIVE),
            "vcasc":   _number(vcasc),
            "cl":      _number(vcasc),
            "a":       _number(node_a),
            "d":       _number(anode + room.t3),
            "anode":   _number(anode)}


def render(point, corner, candidates, names=None, merge=True, header=None):
    names = list(VARIABLES) if names is None else list(names)
    led = equations.led_fit()
    template = netlist.environment().get_template("batch.sp.j2")
    fixed = point["bias"]["iref_ua"]
    rows = [{"index": index, "sizes": {name: _number(values[name]) for name in names},
             "iref_ua": _number(values.get("iref_ua", fixed))}
            for index, values in enumerate(candidates)]
    start = start_values(point, names)
    start.setdefault("iref_ua", fixed)
    return template.render(
        corner=corner.name, header=corner.header() if header is None else header,
        cells=cells(point, names, merge),
        guess=guess(corner.vdd),
        start={name: _number(value) for name, value in start.items()},
        candidates=rows, row_copies=ROW_COPIES,
        led_is=f"{led.saturation_current:.6e}", led_nvt=f"{led.emission_voltage:.6f}",
        led_c_ff=f"{equations.LED_COUNT * equations.LED_CAPACITANCE * 1e15:.1f}",
        off_ns=OFF_NS, on_ns=ON_NS, edge_ps=EDGE_PS, step_ps=STEP_PS, strap_mv=STRAP_MV,
        vdd=_number(corner.vdd), vdda_droop=_number(equations.VDDA_DROOP),
        ion_max_ua=equations.ION_MAX_UA)


# --------------------------------------------------------------------------
# Settle measures
# --------------------------------------------------------------------------

def settle_figures(time, current, ctrl, node_a, final, vcore, settle=SETTLE_NS * 1e-9):
    """err_3ns_pct, overshoot_pct and the peak of node A after CTRL falls."""
    if not final > 0:
        raise waves.MeasureError(f"final current must be positive, not {final!r}")
    edge = waves.crossing(time, ctrl, vcore / 2.0, "fall")
    start = edge + settle
    if start >= time[-1]:
        raise waves.MeasureError(f"the run ends at {time[-1]:g} s, before {start:g} s")
    late = time > start
    window = np.concatenate((np.interp([start], time, current), current[late]))
    error = float(np.max(np.abs(window - final)) / final * 100.0)
    after = time >= edge
    above = float(np.max(current[after]) - final) / final * 100.0
    return {
        "err_3ns_pct":   error,
        "overshoot_pct": max(above, 0.0),
        "a_peak_v":      float(np.max(node_a[after])),
        "ctrl_fall_ns":  edge * 1e9,
    }


def worse_case(alone, edge):
    """The pixel alone and at a row edge, the worse of each figure."""
    found = {key: max(alone[key], edge[key]) for key in ("err_3ns_pct", "overshoot_pct", "a_peak_v")}
    found["ctrl_fall_ns"] = alone["ctrl_fall_ns"]
    found["edge_err_3ns_pct"] = edge["err_3ns_pct"]
    return found


# --------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------

@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    failure: str | None = None


MARKER = re.compile(r"^candidate = (\d+)\s*$")


def split_log(log, count):
    """Log lines of each candidate, by its marker."""
    parts = {}
    current = None
    for line in log.splitlines():
        match = MARKER.match(line.strip())
        if match:
            current = int(match.group(1))
            parts[current] = []
            continue
        if current is not None:
            parts[current].append(line)
    return [parts.get(index) for index in range(count)]


def read_candidate(lines, folder, index, corner):
    if lines is None:
        return Outcome(failure="no output")
    for line in lines:
        if spice.FAILURES.match(line):
            return Outcome(failure=line.strip())
    if f"done = {index}" not in (line.strip() for line in lines):
        return Outcome(failure="run stopped before the end of the candidate")
    found = {}
    for line in lines:
        match = waves.FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                return Outcome(failure=f"unreadable figure: {line.strip()}")
    try:
        figures = {name: waves.figure(found, name) for name in FIGURES}
        cases = []
        for case in ("settle", "edge"):
            table = waves.read_table(Path(folder) / f"{case}_{index}.txt")
            cases.append(settle_figures(
                waves.vector(table, "time"), waves.vector(table, "i(vjunction)"),
                waves.vector(table, "v(xdut.ctrl)"), waves.vector(table, "v(xdut.a)"),
                figures["ion_near_ua"] * 1e-6, corner.params["vcore"]))
        figures.update(worse_case(*cases))
    except waves.MeasureError as error:
        return Outcome(failure=str(error))
    figures["kick_room_v"] = corner.vdd - figures["t1_vdsat"] - figures["a_peak_v"]
    figures["t2_room_droop_v"] = figures["t2_vsd_droop"] - figures["t2_vdsat_droop"]
    return Outcome(figures)


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

@dataclass
class CornerRun:
    corner:   str
    outcomes: list
    seconds:  float
    folder:   Path


def run_corner(point, corner, candidates, folder, names=None, merge=True, header=None):
    folder = Path(folder)
    deck = render(point, corner, candidates, names, merge, header)
    timeout = 60 + MAX_SECONDS_PER_CANDIDATE * len(candidates)
    try:
        result = spice.run(deck, folder, "batch", timeout=timeout, check=False)
        log = result.log
        seconds = result.seconds
    except spice.SpiceError as error:
        raise BatchError(f"corner {corner.name}: {error}") from error
    parts = split_log(log, len(candidates))
    outcomes = [read_candidate(lines, folder, index, corner) for index, lines in enumerate(parts)]
    if all(outcome.failure for outcome in outcomes):
        raise BatchError(f"corner {corner.name}: every candidate failed, the first with "
                         f"{outcomes[0].failure} (log in {folder})")
    return CornerRun(corner.name, outcomes, seconds, folder)


def evaluate(point, corners, candidates, folder, names=None, workers=WORKERS, merge=True):
    """Every candidate at every corner: one ngspice run a corner, at most
    `workers` at a time. Returns {corner: CornerRun}."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {corner.name: pool.submit(run_corner, point, corner, candidates,
                                         folder / corner.name, names, merge)
                for corner in corners}
        return {name: job.result() for name, job in jobs.items()}
