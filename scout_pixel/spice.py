# ==========================================================================
# spice.py : kit model sections, corners and ngspice runs
# ==========================================================================

import os
import re
import shlex
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path("signoff/led_pixel.limits.toml")
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")
CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# The kit's own init, plus one thread a run.
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

# Lines of an ngspice log that void a run
FAILURES = re.compile(r"^\s*(error|fatal|.*\bsingular matrix\b|.*timestep too small|"
                      r".*could not find a valid|.*no such vector|.*simulation\(s\) aborted|"
                      r".*unknown subckt|.*unable to find definition)", re.IGNORECASE)


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    return Path(root)


# --------------------------------------------------------------------------
# Library sections
# --------------------------------------------------------------------------

def _statements(path):
    # joined continuation lines, comments dropped
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _unquote(word):
    return word.strip("'\"")


def section(library, name, _seen=None):
    """Statements of one .lib section, its .lib references expanded and its
    .include paths made absolute. The section's own .include lines load in
    about 0.4 s, against 6 s for the same section through .lib."""
    library = Path(library).resolve()
    if not library.is_file():
        raise SpiceError(f"no model library at {library}")
    seen = set() if _seen is None else _seen
    if (library, name) in seen:
        raise SpiceError(f"{library} section {name} includes itself")
    seen.add((library, name))

    body, inside, closed = [], False, False
    for line in _statements(library):
        words = line.split()
        keyword = words[0].lower()
        if not inside:
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == name.lower():
                inside = True
            continue
        if keyword == ".endl":
            closed = True
            break
        if keyword in (".include", ".inc"):
            if len(words) != 2:
                raise SpiceError(f"{library} section {name}: cannot read {line!r}")
            target = (library.parent / _unquote(words[1])).resolve()
            if not target.is_file():
                raise SpiceError(f"{library} section {name}: no file {target}")
            body.append(f".include {target}")
        elif keyword == ".lib":
            if len(words) != 3:
                raise SpiceError(f"{library} section {name}: cannot read {line!r}")
            body += section(library.parent / _unquote(words[1]), words[2], seen)
        elif keyword in (".param", ".option", ".options"):
            body.append(line)
        else:
            raise SpiceError(f"{library} section {name}: unexpected line {line!r}")
    if not inside:
        raise SpiceError(f"{library} has no section {name}")
    if not closed:
        raise SpiceError(f"{library} section {name} has no .endl")
    return body


def corner_lines(process, res=None, cap=None, library=None):
    """A process section with the resistor and capacitor lines of the
    section named by res and cap (hh, ll, ...). The lines that the rescap
    section changes against tt are taken from it, line by line, so the
    sections must keep one layout."""
    library = pdk_root() / LIBRARY if library is None else Path(library)
    lines = section(library, process)
    if res is None and cap is None:
        return lines
    letters = {"high": "h", "low": "l"}
    if res not in letters or cap not in letters:
        raise SpiceError(f"res and cap must both be high or low, not {res!r} and {cap!r}")
    typical = section(library, "tt")
    rescap = section(library, letters[res] + letters[cap])
    if not len(lines) == len(typical) == len(rescap):
        raise SpiceError(f"sections {process}, tt and {letters[res] + letters[cap]} differ in length")
    composed = []
    for own, base, other in zip(lines, typical, rescap):
        if own != base and other != base:
            raise SpiceError(f"sections {process} and {letters[res] + letters[cap]} both change {base!r}")
        composed.append(other if other != base else own)
    return composed


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str | None = None
    cap:     str | None = None
    params:  dict = field(default_factory=dict)

    def lib_header(self, library=None):
        # the same models through .lib, as a plain deck would load them
        if self.res or self.cap:
            raise SpiceError(f"corner {self.name} mixes sections, which one .lib line cannot")
        library = pdk_root() / LIBRARY if library is None else Path(library)
        lines = [f".lib {library} {self.process}", f".temp {self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params.items()]
        return "\n".join(lines) + "\n"

    def header(self, library=None):
        lines = [f"* models: section {self.process}"
                 + (f", res {self.res}, cap {self.cap}" if self.res else "")]
        lines += corner_lines(self.process, self.res, self.cap, library)
        lines.append(f".temp {self.temp:g}")
        lines.append(f".param vdd={self.vdd:g}")
        lines += [f".param {name}={value:g}" for name, value in self.params.items()]
        return "\n".join(lines) + "\n"


def header(corner, library=None, cells=None):
    """Models, temperature and parameters of a corner, and the standard
    cells, for a deck that carries none of them."""
    cells = pdk_root() / CELLS if cells is None else Path(cells)
    if not cells.is_file():
        raise SpiceError(f"no standard-cell netlist at {cells}")
    return corner.header(library) + f".include {cells}\n"


def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path} is not TOML: {error}") from error
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res"), entry.get("cap"),
                            dict(entry.get("params", {})))
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: unreadable corner {entry!r}") from error
        found[corner.name] = corner
    if not found:
        raise SpiceError(f"{path} defines no corner")
    return found


# --------------------------------------------------------------------------
# Standard cells
# --------------------------------------------------------------------------

def cell_subckt(name, library=None):
    library = pdk_root() / CELLS if library is None else Path(library)
    if not library.is_file():
        raise SpiceError(f"no standard-cell netlist at {library}")
    lines, inside = [], False
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if not inside and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise SpiceError(f"{library} has no complete subckt {name}")


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

@dataclass
class Run:
    log:     str
    seconds: float
    folder:  Path


def run(deck, folder, name="run", timeout=600, check=True):
    """Runs one deck in its own folder and returns its log. A non-zero
    exit, a time-out or, with check, an error line in the log raise
    SpiceError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    command = ["ngspice", "-b", path.name]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder / path.name}: ngspice ran past {timeout} s") from error
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{shlex.join(command)} in {folder} exited {result.returncode}: "
                         f"{_first_failure(log) or log.strip().splitlines()[-1:]}")
    failure = _first_failure(log) if check else None
    if failure:
        raise SpiceError(f"{folder / path.name}: {failure}")
    return Run(log, seconds, folder)


def _first_failure(log):
    for line in log.splitlines():
        if FAILURES.match(line):
            return line.strip()
    return None
