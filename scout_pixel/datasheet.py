# ==========================================================================
# datasheet.py : datasheet of each block from its sign-off run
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
from scout_pixel.crossings import margin
from scout_pixel.waves import MeasureError, figure, read_log, read_table, vector

BUILD    = Path("build")
PENDING  = Path("signoff/pending")
OUT      = Path("build/datasheet")
CORNERS  = ("tt", "ss_cold", "ff_hot")
CHECKS   = ("lvs", "drc", "pex", "spec", "faults")
CURRENT  = "i(vjunction)"
SUMMED   = ("i(vjunction_a)", "i(vjunction_b)")

# --------------------------------------------------------------------------
# Pins
# --------------------------------------------------------------------------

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
RZ_PINS = (
    ("VDDA", "3.3 V", "supply", "source of t1 and of the boost switch, PMOS wells, level shifter"),
    ("VCORE", "1.8 V", "supply", "logic and kick inverters"),
    ("VSS", "ground", "supply", "substrate, t7, t6 and the logic"),
    ("VOFF", "ground", "supply", "source of t4 in both subpixels"),
    ("VSOURCE", "bias", "input", "gate of t1 in both subpixels, from rz_bias"),
    ("VCASC", "bias", "input", "cascode gate line, from rz_bias through rc"),
    ("VBOOST", "bias", "input", "gate of t1b in both subpixels, from rz_bias"),
    ("ROW", "VCORE", "input", "high holds both subpixels OFF"),
    ("ROW_PREV", "VCORE", "input", "with COL, selects the data"),
    ("COL", "VCORE", "input", "column data, low for ON when ROW_PREV is high"),
    ("FORCE_A", "VCORE", "input", "high forces subpixel A OFF at the boost current"),
    ("FORCE_B", "VCORE", "input", "complement of FORCE_A, for subpixel B"),
    ("ANODE_A", "anode", "output", "common anode of the six LEDs of subpixel A"),
    ("ANODE_B", "anode", "output", "common anode of the six LEDs of subpixel B"),
)
RZ_BIAS_PINS = (
    ("VDDA", "3.3 V", "supply", "replicas and hold"),
    ("VCORE", "1.8 V", "supply", "reads EN"),
    ("VSS", "ground", "supply", "mirror"),
    ("EN", "VCORE", "input", "low or absent VCORE holds the three lines at VDDA"),
    ("IREF", "bias", "input", "reference current, 405.8 µA into the pin"),
    ("VSOURCE", "bias", "output", "gate line of t1 for a line of cells"),
    ("VCASC", "bias", "output", "cascode line for a line of cells"),
    ("VBOOST", "bias", "output", "gate line of t1b, from two replicas at IREF / 2 each"),
)

# pins of the tile by name, a trailing _k being pixel k
TILE_PINS = {
    "VDDA": ("3.3 V", "supply", "met5 strap over the left of the column, fed at the top edge"),
    "VCORE": ("1.8 V", "supply", "met5 strip right of the anode pads, fed at the top edge"),
    "VSS": ("ground", "supply", "the pixels' met4 bus, widened into the margin"),
    "VOFF": ("ground", "supply", "the pixels' met4 bus, source of t4"),
    "COL": ("VCORE", "input", "column data of every pixel, low for ON"),
    "ROW": ("VCORE", "input", "row of pixel k, high holds it OFF"),
    "ROW_PREV": ("VCORE", "input", "with COL, selects the data of pixel k"),
    "VSOURCE": ("bias", "input", "gate of t1 of pixel k, from its row's generator"),
    "VCASC": ("bias", "input", "cascode gate line of pixel k"),
    "ANODE": ("anode", "output", "anode of pixel k on its met5 pad"),
}

RULES = (
    "ROW is high whenever VCORE is below 1.71 V, at power-up and at power-down",
    "EN rises only after VCORE is at least 1.71 V and ROW is high",
    "EN falls and ROW rises before VCORE falls below 1.71 V",
    "VCORE ramps no faster than 100 ns from 0 V to 1.71 V",
)

# --------------------------------------------------------------------------
# Blocks
# --------------------------------------------------------------------------

# Each plot is a bench, its caption, its y label and its panels. A panel is
# a title, the waveform file and the currents summed into its curve.
BLOCKS = {
    "led_pixel": {
        "config":    "signoff/led_pixel.toml",
        "limits":    "signoff/led_pixel.limits.toml",
        "report":    "signoff/led_pixel",
        "schematic": "signoff/schematic",
        "template":  "datasheet.rst.j2",
        "pins":      {"led_pixel": PIXEL_PINS, "led_bias": BIAS_PINS},
        "contacts":  True,
        "printed":   None,
        "plots": [
            (bench, caption, "junction current (µA)",
             [("alone", f"{bench}_alone.txt", (CURRENT,)),
              ("row edge", f"{bench}_edge.txt", (CURRENT,))])
            for bench, caption in (("settle", "turn-on after 10 ns OFF"),
                                   ("alternate", "CTRL alternating every 3 ns"),
                                   ("isi", "symbols 0 1 1 0 0 of 3 ns"))],
    },
    "rz_pixel": {
        "config":    "signoff/rz_pixel.toml",
        "limits":    "signoff/rz_pixel.limits.toml",
        "report":    "signoff/rz_pixel",
        "schematic": "signoff/rz_schematic",
        "template":  "rz_pixel/datasheet.rst.j2",
        "pins":      {"rz_pixel": RZ_PINS, "rz_bias": RZ_BIAS_PINS},
        "contacts":  False,
        "printed":   None,
        "plots": [
            ("rz", "data 0 1 1 0 1 1 1 0 0 1 in 3 ns symbols, FORCE swapping",
             "summed junction current (µA)",
             [("alone", "rz_alone.txt", SUMMED), ("row edge", "rz_edge.txt", SUMMED)])],
    },
    "column_tile": {
        "config":    "signoff/column_tile.toml",
        "limits":    "signoff/column_tile.limits.toml",
        "report":    "signoff/column_tile",
        "schematic": "signoff/tile_schematic",
        "template":  "column_tile/datasheet.rst.j2",
        "pins":      {"column_tile": TILE_PINS},
        "contacts":  False,
        "printed":   ("settle", ("err_first_pct", "err_last_pct", "worst_pixel", "err_3ns_pct")),
        "plots": [
            ("settle", "all 32 pixels turning ON together", "junction current (µA)",
             [("pixel 0, at the feed", "settle.txt", ("i(vjunction_0)",)),
              ("pixel 31, the last", "settle.txt", ("i(vjunction_31)",))])],
    },
}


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
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} cannot be read: it holds no object")
    for key in ("verdict", "version", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    for check in CHECKS:
        section = report["checks"].get(check) if isinstance(report["checks"], dict) else None
        if not isinstance(section, dict) or not isinstance(section.get("items"), list):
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


def read_limits(path):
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


def read_ports(config, cell):
    """ports of a cell entry, or of its schematic's .subckt when it names none."""
    path = Path(config)
    if not path.is_file():
        raise DatasheetError(f"no configuration at {path}")
    entries = [entry for entry in tomllib.loads(path.read_text()).get("cell", [])
               if entry.get("name") == cell]
    if len(entries) != 1:
        raise DatasheetError(f"{path} has no single cell entry {cell}")
    if entries[0].get("ports"):
        return entries[0]["ports"].split()
    schematic = Path(entries[0].get("schematic", ""))
    if not schematic.is_file():
        raise DatasheetError(f"cell {cell} names no ports and no schematic that exists")
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise DatasheetError(f"{schematic} has no .subckt {cell}")


def read_printed(folder, bench, names):
    """figures that the bench's figure code printed, {corner: {name: value}}."""
    table = {}
    for corner in CORNERS:
        path = Path(folder) / "spec" / bench / corner / "post.log"
        try:
            found = read_log(path)
            table[corner] = {name: number(figure(found, name)) for name in names}
        except MeasureError as error:
            raise DatasheetError(f"{bench} at {corner}: {error}") from error
    return table


COPIES = (
    ("signoff", "signoff's extraction"),
    ("sources", "t5 sources as drawn"),
    ("drawn", "t5 sources and drains as drawn"),
)


def read_contacts(path):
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
# Pin tables
# --------------------------------------------------------------------------

def pin_table(cell, pins, ports):
    """the block's pin rows, checked against the cell entry's ports."""
    if isinstance(pins, dict):
        return grouped_pins(cell, pins, ports)
    names = [pin[0] for pin in pins]
    if names != ports:
        raise DatasheetError(f"the pins of {cell} ({' '.join(names)}) are not its ports "
                             f"({' '.join(ports)})")
    return pins


INDEXED = re.compile(r"^(.+)_(\d+)$")


def grouped_pins(cell, pins, ports):
    # ROW_0 to ROW_31 on one row, in the order of their first port
    groups = {}
    for port in ports:
        match = INDEXED.match(port)
        name, index = (match.group(1), int(match.group(2))) if match else (port, None)
        if name not in pins:
            raise DatasheetError(f"port {port} of {cell} has no pin description")
        groups.setdefault(name, []).append(index)
    table = []
    for name, indices in groups.items():
        if indices == [None]:
            label = name
        elif None not in indices and indices == list(range(len(indices))):
            label = f"{name}_0 to {name}_{len(indices) - 1}"
        else:
            raise DatasheetError(f"the ports {name} of {cell} are not numbered 0 upwards once each")
        table.append((label,) + tuple(pins[name]))
    return table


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


def worst(row, values):
    """(where, value) with the least margin to the row's limit, None for a printed row."""
    if "min" not in row and "max" not in row:
        return None
    if not values:
        raise DatasheetError(f"row {row['name']} has no figure to judge")
    return min(values.items(), key=lambda item: margin(item[1], row))


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return "printed"


def state_text(block, row, status, pending, found):
    if status is None:
        raise DatasheetError(f"the run gives no state for row {row['name']}")

    # signoff's state must agree with the figures it was given
    word = status.split()[0] if status.split() else ""
    if found is not None and word in ("met", "missed"):
        met = margin(found[1], row) >= 0
        if met != (word == "met"):
            raise DatasheetError(f"row {row['name']} is {status} in the run, but its worst "
                                 f"figure {number(found[1])} at {found[0]} is "
                                 f"{'inside' if met else 'past'} {limit_text(row)}")

    reason = pending.get(f"{block}:spec:{row['name']}")
    if status == "missed" and reason:
        return f"open: {reason}"
    return status


def rows(block, limits, before, after, states, pending):
    table = []
    for row in limits["spec"]:
        name = row["name"]
        if name not in after:
            raise DatasheetError(f"row {name} has no extracted figure in the run")
        found = worst(row, after[name])
        table.append({
            "name":   name,
            "before": spread(before.get(name, {})),
            "after":  spread(after[name]),
            "worst":  f"{number(found[1])} at {found[0]}" if found else "printed",
            "limit":  limit_text(row),
            "state":  state_text(block, row, states.get(row["about"]), pending, found),
        })
    return table


def faults(block, report, pending):
    found = []
    for item in report["checks"]["faults"]["items"]:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= set(item):
            raise DatasheetError(f"a fault item of the report is incomplete: {item!r}")
        caught = item["status"] == "pass"
        text = item["text"]
        reason = pending.get(f"{block}:faults:{item['name']}")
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

def waveform(folder, bench, corner, name, currents):
    path = Path(folder) / "spec" / bench / corner / name
    try:
        table = read_table(path)
        return vector(table, "time"), sum(vector(table, current) for current in currents)
    except MeasureError as error:
        raise DatasheetError(f"{bench} at {corner}: {error}") from error


def plot(folder, block, bench, caption, label, panels, out, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(panels), figsize=(7.0, 2.6), sharey=True, dpi=90)
    for axis, (title, name, currents) in zip(axes, panels):
        for corner in CORNERS:
            time, current = waveform(folder, bench, corner, name, currents)
            axis.plot(time * 1e9, current * 1e6, linewidth=0.8, label=corner)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time (ns)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel(label, fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    path = Path(out) / f"{block}_{bench}.png"
    figure.savefig(path)
    pyplot.close(figure)
    return figure, {"path": f"{block}/{path.name}", "caption": f"{bench}: {caption}, from {run}."}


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


def render(block, report_folder, schematic_folder, run, out, limits_path=None,
           pending_path=PENDING, contacts_path=None, config_path=None):
    setting = BLOCKS[block]
    report = read_report(report_folder)
    contacts = read_contacts(contacts_path) if setting["contacts"] else None
    printed = read_printed(report_folder, *setting["printed"]) if setting["printed"] else None
    limits = read_limits(limits_path or setting["limits"])
    pending = read_pending(pending_path)
    after = read_values(report_folder)
    before = read_values(schematic_folder)
    states = read_states(report_folder)
    seeds = read_seeds(report_folder)
    if not seeds:
        raise DatasheetError(f"{report_folder} holds no Monte Carlo sample")
    ports = {cell: read_ports(config_path or setting["config"], cell) for cell in setting["pins"]}
    pins = {cell: pin_table(cell, table, ports[cell]) for cell, table in setting["pins"].items()}

    out = Path(out)
    (out / block).mkdir(parents=True, exist_ok=True)
    plots = [plot(report_folder, block, *settings, out / block, run)[1]
             for settings in setting["plots"]]

    template = netlist.environment().get_template(setting["template"])
    text = template.render(
        run=run, verdict=report["verdict"], version=report["version"],
        pins=pins, port_counts={cell: len(names) for cell, names in ports.items()},
        pixel_pins=pins.get("led_pixel"), bias_pins=pins.get("led_bias"),
        rules=RULES, corners=corners(limits),
        rows=rows(block, limits, before, after, states, pending),
        faults=faults(block, report, pending),
        samples=len(seeds), seeds=f"{seeds[0]} to {seeds[-1]}",
        mismatch_before=mismatch(before), mismatch_after=mismatch(after), plots=plots,
        contacts=contacts, printed=printed)
    path = out / f"{block}.rst"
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
    parser.add_argument("--block", action="append", choices=sorted(BLOCKS),
                        help="one block, repeated for more; every block by default")
    parser.add_argument("--build", default=str(BUILD), help="the build folder of the run")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--run", default=None, help="the run that made the figures")
    arguments = parser.parse_args(argv)
    run = arguments.run or f"the run of `make check` at commit {commit()}"
    build = Path(arguments.build)
    for block in arguments.block or BLOCKS:
        path = render(block, build / BLOCKS[block]["report"], build / BLOCKS[block]["schematic"],
                      run, arguments.out, contacts_path=build / "contacts/contacts.json")
        print(f"wrote {path}")
