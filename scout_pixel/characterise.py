# ==========================================================================
# characterise.py : Ccomp C-V, t1, t2 and cn from ngspice
# ==========================================================================

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scout_pixel import design, equations, netlist, spice, waves

RESULT    = Path("design/characterise.json")
RUNS      = Path("build/characterise")
GENERATOR = "python3 -m scout_pixel characterise"
CORNERS   = ("tt", "ss_cold", "ff_hot")
WORKERS   = 2

# Swing of node A over node B, 0.1 V steps
SWING = [round(0.9 + 0.1 * step, 2) for step in range(19)]

DEVICE_FIGURES = ("vsg", "vth", "vdsat")


class CharacteriseError(design.DesignError):
    pass


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------

def render(point, corner):
    pixel = point["pixel"]
    room = equations.headroom()
    template = netlist.environment().get_template("characterise.sp.j2")
    return template.render(
        corner=corner.name, header=corner.header(), biases=SWING,
        ccomp=pixel["ccomp"], t1=pixel["t1"], t2=pixel["t2"], cn=pixel["cn"],
        t1_vsd=f"{room.t1:.4g}", t2_vsd=f"{room.t2:.4g}", t2_well=f"{room.t1:.4g}",
        current_ua=f"{equations.ION_UA:g}")


# --------------------------------------------------------------------------
# Results
# --------------------------------------------------------------------------

def read(log, corner_name):
    figures = {}
    for line in log.splitlines():
        match = waves.FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise CharacteriseError(f"{corner_name}: unreadable line {line.strip()!r}") from error
    try:
        if waves.figure(figures, "done") != 1:
            raise CharacteriseError(f"{corner_name}: the run did not finish")
        bias = [waves.figure(figures, f"cv_v_{index}") for index in range(len(SWING))]
        capacitance = [waves.figure(figures, f"cv_ff_{index}") for index in range(len(SWING))]
        devices = {device: {name: waves.figure(figures, f"{device}_{name}")
                            for name in DEVICE_FIGURES}
                   for device in ("t1", "t2")}
        for device in ("t1", "t2"):
            devices[device]["cgd_ff"] = waves.figure(figures, f"{device}_cgd_ff")
        devices["cn"] = {"c_ff": waves.figure(figures, "cn_ff")}
    except waves.MeasureError as error:
        raise CharacteriseError(f"{corner_name}: {error}") from error
    if any(abs(a - b) > 1e-6 for a, b in zip(bias, SWING)):
        raise CharacteriseError(f"{corner_name}: C-V biases {bias} differ from {SWING}")
    if any(value <= 0 for value in capacitance):
        raise CharacteriseError(f"{corner_name}: C-V holds a capacitance that is not positive")
    return {"ccomp": {"bias_v": bias, "c_ff": capacitance}, **devices}


def gate_area(entry):
    return entry["w"] * entry["l"] * entry["nf"]


def summary(point, results):
    ccomp = point["pixel"]["ccomp"]
    area = gate_area(ccomp)
    lines = []
    for name, result in results.items():
        cv = result["ccomp"]["c_ff"]
        t1, t2 = result["t1"], result["t2"]
        lines.append(
            f"{name:8s} Ccomp {min(cv):6.1f} to {max(cv):6.1f} fF "
            f"({min(cv) / area:.3f} to {max(cv) / area:.3f} fF/um2), "
            f"t1 Vdsat {t1['vdsat'] * 1e3:4.0f} mV Cgd {t1['cgd_ff']:5.1f} fF, "
            f"t2 Vdsat {t2['vdsat'] * 1e3:4.0f} mV Cgd {t2['cgd_ff']:5.1f} fF, "
            f"cn {result['cn']['c_ff']:5.1f} fF")
    return "\n".join(lines)


def sizes(point):
    return {name: {key: point["pixel"][name][key] for key in ("model", "w", "l", "nf")}
            for name in ("t1", "t2", "ccomp", "cn")}


def record(point, results):
    return {
        "generated_by": GENERATOR,
        "about": "Ccomp accumulation C-V over the swing of A over B, t1 and t2 "
                 "at the nominal ON current with their planned source-drain voltages, "
                 "and the neutraliser cn",
        "current_ua": equations.ION_UA,
        "t1_vsd": equations.headroom().t1,
        "t2_vsd": equations.headroom().t2,
        "devices": sizes(point),
        "corners": results,
    }


def load(path=RESULT):
    data = design.generated_record(path, GENERATOR, CharacteriseError,
                                   f"no characterisation at {path}: run make characterise")
    corners = data.get("corners")
    if not isinstance(corners, dict) or set(corners) != set(CORNERS):
        raise CharacteriseError(f"{path} must hold the corners {', '.join(CORNERS)}")
    for name, result in corners.items():
        try:
            values = result["ccomp"]["c_ff"]
            numbers = values + [result[d][k] for d in ("t1", "t2") for k in DEVICE_FIGURES]
            numbers += [result["t1"]["cgd_ff"], result["t2"]["cgd_ff"], result["cn"]["c_ff"]]
        except (KeyError, TypeError) as error:
            raise CharacteriseError(f"{path}: corner {name} lacks {error}") from error
        if len(values) != len(SWING) or not all(
                isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise CharacteriseError(f"{path}: corner {name} holds an unreadable figure")
    return data


def accumulation_ff_um2(data, corner="tt"):
    """Mean accumulation capacitance per gate area over the swing."""
    values = data["corners"][corner]["ccomp"]["c_ff"]
    return sum(values) / len(values) / gate_area(data["devices"]["ccomp"])


# --------------------------------------------------------------------------
# Command
# --------------------------------------------------------------------------

def run(point, runs=RUNS):
    corners = spice.corners()
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise CharacteriseError(f"the limits file has no corner {', '.join(missing)}")

    def one(name):
        result = spice.run(render(point, corners[name]), Path(runs) / name, "characterise",
                           timeout=300)
        return name, read(result.log, name)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, CORNERS))


def main(design_path=equations.FIRST_SIZES, path=RESULT, runs=RUNS):
    point = design.load(design_path)
    try:
        results = run(point, runs)
    except spice.SpiceError as error:
        raise CharacteriseError(str(error)) from error
    print(summary(point, results))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record(point, results), indent=1) + "\n")
    load(path)
    print(f"wrote {path}")
