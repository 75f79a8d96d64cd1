# ==========================================================================
# waves.py : waveform and log reading for bench figures
# ==========================================================================

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# Files
# --------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"figure {name} is missing from the bench output")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"figure {name} is not a number: {value}")
    return value


def read_table(path):
    # wrdata with wr_singlescale and wr_vecnames: a header of names, then rows
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise MeasureError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def vector(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"vector {name} is missing; found {', '.join(sorted(table))}")
    return table[key]


# --------------------------------------------------------------------------
# Measures
# --------------------------------------------------------------------------

def crossing(time, values, level, edge, after=0.0):
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = values >= level
    for index in range(1, len(values)):
        if time[index] < after:
            continue
        if edge == "rise" and above[index] and not above[index - 1]:
            break
        if edge == "fall" and not above[index] and above[index - 1]:
            break
    else:
        raise MeasureError(f"no {edge} through {level:g} after {after:g} s")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def integral(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((np.interp([start], time, values), values[inside],
                        np.interp([stop], time, values)))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2.0)


def window_means(time, values, starts, width):
    return np.array([integral(time, values, start, start + width) / width for start in starts])


def extreme(values, key=abs):
    # the entry of largest key, keeping its sign
    values = list(values)
    if not values:
        raise MeasureError("no values to choose from")
    return max(values, key=key)
