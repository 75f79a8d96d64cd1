# ==========================================================================
# spice.py : standalone ngspice runs with the kit's corner models
# ==========================================================================

import os
import re
import subprocess
import tomllib
from pathlib import Path

LIMITS = Path("signoff/led_pixel.limits.toml")
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RESCAP = {None: "nom", "high": "high", "low": "low"}


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no limits file at {path}")
    found = {}
    for entry in tomllib.loads(path.read_text()).get("corner", []):
        found[entry["name"]] = entry
    if not found:
        raise SpiceError(f"{path} names no corner")
    return found


# --------------------------------------------------------------------------
# Model section
# --------------------------------------------------------------------------

def section(process, library=None):
    # The section's own .include lines load in about 0.4 s, against 6 s
    # for the same section through .lib.
    library = Path(library) if library else pdk_root() / LIBRARY
    if not library.is_file():
        raise SpiceError(f"no model library at {library}")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    raise SpiceError(f"{library} has no section {process}")


def header(corner, library=None):
    library = Path(library) if library else pdk_root() / LIBRARY
    res = corner.get("res")
    cap = corner.get("cap")
    if res != cap:
        raise SpiceError(f"corner {corner['name']}: res and cap must both be high, low or nominal")
    lines = [f"* corner {corner['name']}"]
    for line in section(corner["process"], library):
        words = line.split()
        if words[0] == ".include":
            name = words[1].strip("\"'")
            name = re.sub(r"parameters_(res|cap)_nom", rf"parameters_\1_{RESCAP[res]}", name)
            if res:
                name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            target = library.parent / name
            if not target.is_file():
                raise SpiceError(f"model file {target} is missing")
            lines.append(f".include {target}")
        else:
            lines.append(line)
    lines.append(f".include {pdk_root() / CELLS}")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    for name, value in corner.get("params", {}).items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def run(deck, folder, name="run", timeout=3600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  timeout=timeout, env=environment)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish {path} in {timeout} s") from error
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} on {path}, see {log}")
    for marker in ("Error", "error:", "Fatal"):
        if marker in text:
            raise SpiceError(f"ngspice reported '{marker}' on {path}, see {log}")
    return log
