# ==========================================================================
# datasheet.py : datasheet of led_pixel from a sign-off run
# ==========================================================================

import argparse
import csv
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from scout_pixel import netlist
from scout_pixel.waves import MeasureError, read_table, vector

REPORT    = Path("build/signoff/led_pixel")
SCHEMATIC = Path("build/signoff/schematic")
LIMITS    = Path("signoff/led_pixel.limits.toml")
PENDING   = Path("signoff/pending")
OUT       = Path("build/datasheet")
CONTACTS  = Path("build/contacts/contacts.json")
NAME      = "led_pixel"
CORNERS   = ("tt", "ss_cold", "ff_hot")
CHECKS    = ("lvs", "drc", "pex", "spec", "faults")

PIXEL_PINS = (
    ("VDDA", "3.3 V", "supply", "source of t1, t2 and t3 wells"),
    ("VCORE", "1.8 V", "supply", "logic and kick inverter"),
    ("VSS", "ground", "supply", "substrate, t7, t6 and the logic"),
    ("VOFF", "ground", "supply", "source of t4, tied to ground at the matrix edge"),
    ("VSOURCE", "bias", "input", "gate of t1, from led_bias"),
    ("VCASC", "bias", "input", "cascode gate line, from led_bias through rc"),
    ("ROW", "VCORE", "input", "high holds the pixel OFF"),
    ("ROW_PREV", "VCORE", "input", "with COL, selects the data"),
    ("COL", "VCORE", "input", "column data, low for ON when ROW_PREV is high"),
    ("ANODE", "anode", "output", "common anode of the six LEDs"),
)
BIAS_PINS = (
    ("VDDA", "3.3 V", "supply", "replica and hold"),
    ("VCORE", "1.8 V", "supply", "reads EN"),
    ("VSS", "ground", "supply", "mirror"),
    ("EN", "VCORE", "input", "low or absent VCORE holds both lines at VDDA"),
    ("IREF", "bias", "input", "reference current, 405.8 µA into the pin"),
    ("VSOURCE", "bias", "output", "gate line of t1 for a line of pixels"),
    ("VCASC", "bias", "output", "cascode line for a line of pixels"),
)
RULES = (
    "ROW is high whenever VCORE is below 1.71 V, at power-up and at power-down",
    "EN rises only after VCORE is at least 1.71 V and ROW is high",
    "EN falls and ROW rises before VCORE falls below 1.71 V",
    "VCORE ramps no faster than 100 ns from 0 V to 1.71 V",
)

# bench and caption of each plot
PLOTS = (
    ("settle", "turn-on after 10 ns OFF"),
    ("alternate", "CTRL alternating every 3 ns"),
    ("isi", "symbols 0 1 1 0 0 of 3 ns"),
)
CASES = ("alone", "edge")
CURRENT = "i(vjunction)"


class DatasheetError(Exception):
    pass


# --------------------------------------------------------------------------
# Inputs
# --------------------------------------------------------------------------

def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no sign-off report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from error
    for key in ("verdict", "version", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    for check in CHECKS:
        if check not in report["checks"] or "items" not in report["checks"][check]:
            raise DatasheetError(f"{path} has no {check} section")
    return report


def read_values(folder):
    """values.csv of a run: {row: {where: value}}."""
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        raise DatasheetError(f"no figures at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no header row,where,value,unit")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path} line {number}: {line['value']!r} is no number") from error
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {value} is no number")
            values.setdefault(line["row"], {})[line["where"]] = value
    return values


TABLE_ROW = re.compile(r"^\|(.+)\|$")


def read_states(folder):
    """signoff's state of each row, from spec/table.md, by the row's text."""
    path = Path(folder) / "spec/table.md"
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{path} has no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Status" not in header:
        raise DatasheetError(f"{path} has no Status column")
    states = {}
    for line in lines[2:]:
        match = TABLE_ROW.match(line.strip())
        cells = [cell.strip() for cell in match.group(1).split("|")] if match else []
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: cannot read {line!r}")
        states[cells[0]] = cells[header.index("Status")]
    return states


def read_limits(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits at {path}")
    limits = tomllib.loads(path.read_text())
    if not limits.get("spec") or not limits.get("corner"):
        raise DatasheetError(f"{path} has no rows or no corners")
    return limits


def read_pending(path=PENDING):
    pending = {}
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def read_seeds(folder, bench="dc"):
    seeds = []
    for run in sorted(Path(folder, "spec", bench).glob("tt_sample_*/run.sp")):
        match = re.search(r"^\.option seed=(\d+)", run.read_text(), re.MULTILINE)
        if not match:
            raise DatasheetError(f"{run} names no seed")
        seeds.append(int(match.group(1)))
    return sorted(seeds)


COPIES = (
    ("signoff", "signoff's extraction"),
    ("sources", "t5 sources as drawn"),
    ("drawn", "t5 sources and drains as drawn"),
)


def read_contacts(path=CONTACTS):
    """the settle figures at ss_cold of make contacts, a row a netlist."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no contacts check at {path}: run make contacts")
    try:
        found = json.loads(path.read_text())
        table = []
        for key, label in COPIES:
            figures = found["figures"][key]
            table.append({"netlist": label, "err": number(float(figures["err_3ns_pct"])),
                          "over": number(float(figures["overshoot_pct"]))})
        return {"corner": found["corner"], "rows": table}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} cannot be read: {error!r}") from error


# --------------------------------------------------------------------------
# Rows
# --------------------------------------------------------------------------

def number(value):
    return f"{value:.6g}"


def spread(values):
    """least / tt / greatest over the corners, or the single figure."""
    if not values:
        return "not run"
    corners = [values[name] for name in CORNERS if name in values]
    if not corners:
        return " / ".join(number(value) for value in values.values())
    typical = number(values["tt"]) if "tt" in values else "-"
    return f"{number(min(corners))} / {typical} / {number(max(corners))}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return "printed"


def state_text(row, status, pending):
    if status is None:
        raise DatasheetError(f"the run gives no state for row {row['name']}")
    reason = pending.get(f"{NAME}:spec:{row['name']}")
    if status == "missed" and reason:
        return f"open: {reason}"
    return status


def rows(limits, before, after, states, pending):
    table = []
    for row in limits["spec"]:
        name = row["name"]
        if name not in after:
            raise DatasheetError(f"row {name} has no extracted figure in the run")
        table.append({
            "name":   name,
            "before": spread(before.get(name, {})),
            "after":  spread(after[name]),
            "limit":  limit_text(row),
            "state":  state_text(row, states.get(row["about"]), pending),
        })
    return table


def faults(report, pending):
    found = []
    for item in report["checks"]["faults"]["items"]:
        caught = item["status"] == "pass"
        text = item["text"]
        reason = pending.get(f"{NAME}:faults:{item['name']}")
        if not caught and reason:
            text = f"{text}. Listed: {reason}"
        found.append({"name": item["name"], "outcome": "caught" if caught else "missed",
                      "text": text})
    if not found:
        raise DatasheetError("the report lists no fault")
    return found


# --------------------------------------------------------------------------
# Plots
# --------------------------------------------------------------------------

def waveform(folder, bench, corner, case):
    path = Path(folder) / "spec" / bench / corner / f"{bench}_{case}.txt"
    try:
        table = read_table(path)
        return vector(table, "time"), vector(table, CURRENT)
    except MeasureError as error:
        raise DatasheetError(f"{bench} at {corner}: {error}") from error


def plot(folder, bench, caption, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(CASES), figsize=(7.0, 2.6), sharey=True, dpi=90)
    for axis, case in zip(axes, CASES):
        for corner in CORNERS:
            time, current = waveform(folder, bench, corner, case)
            axis.plot(time * 1e9, current * 1e6, linewidth=0.8, label=corner)
        axis.set_title(case if case == "alone" else "row edge", fontsize=8)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("junction current (µA)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    path = Path(out) / f"{NAME}_{bench}.png"
    figure.savefig(path)
    pyplot.close(figure)
    return figure, {"path": f"{NAME}/{path.name}", "caption": f"{bench}: {caption}."}


# --------------------------------------------------------------------------
# Writing
# --------------------------------------------------------------------------

def corners(limits):
    return [{"name": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
             "temp": corner["temp"], "rc": corner.get("res", "typical"),
             "vcore": corner.get("params", {}).get("vcore", "")}
            for corner in limits["corner"]]


def mismatch(values):
    found = values.get("mismatch", {})
    return " and ".join(f"{value * 100:.2f} %" for value in found.values()) or "not run"


def render(report_folder, schematic_folder, run, out, limits_path=LIMITS, pending_path=PENDING,
           contacts_path=CONTACTS):
    report = read_report(report_folder)
    contacts = read_contacts(contacts_path)
    limits = read_limits(limits_path)
    pending = read_pending(pending_path)
    after = read_values(report_folder)
    before = read_values(schematic_folder)
    states = read_states(report_folder)
    seeds = read_seeds(report_folder)
    if not seeds:
        raise DatasheetError(f"{report_folder} holds no Monte Carlo sample")

    out = Path(out)
    (out / NAME).mkdir(parents=True, exist_ok=True)
    plots = [plot(report_folder, bench, caption, out / NAME)[1] for bench, caption in PLOTS]

    template = netlist.environment().get_template("datasheet.rst.j2")
    text = template.render(
        run=run, verdict=report["verdict"], version=report["version"],
        pixel_pins=PIXEL_PINS, bias_pins=BIAS_PINS, rules=RULES, corners=corners(limits),
        rows=rows(limits, before, after, states, pending), faults=faults(report, pending),
        samples=len(seeds), seeds=f"{seeds[0]} to {seeds[-1]}",
        mismatch_before=mismatch(before), mismatch_after=mismatch(after), plots=plots,
        contacts=contacts)
    path = out / f"{NAME}.rst"
    path.write_text(text)
    return path


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from error
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scout_pixel datasheet")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--contacts", default=str(CONTACTS))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--run", default=None, help="the run that made the figures")
    arguments = parser.parse_args(argv)
    run = arguments.run or (f"the run of `make check` at commit {commit()} (``signoff run -j 2 "
                            f"signoff/led_pixel.toml`` and ``signoff sim ... --schematic``)")
    path = render(arguments.report, arguments.schematic, run, arguments.out,
                  contacts_path=arguments.contacts)
    print(f"wrote {path}")
