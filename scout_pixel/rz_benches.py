# ==========================================================================
# rz_benches.py : rz_pixel bench decks from their templates
# ==========================================================================

import re

from scout_pixel import benches, design, netlist
from scout_pixel.benches import (EDGE, RZ_PATTERN, RZ_REPEATS, RZ_SETTLE_GAP, RZ_SETTLE_HOLD,
                                 RZ_SETTLE_LEAD, RZ_SETTLE_OFF, RZ_SETTLE_STOP, RZ_STOP,
                                 RZ_SUPPLY_STOP, RZ_SYMBOL, RZ_T0)

BENCHES = ("dc", "settle", "rz", "supply", "powerup")
CASES   = {"rz_32": ("rz", {"real": 32})}


def settle_force():
    # FORCE_A low while A is ON, then high while B takes its turn
    times = [RZ_SETTLE_LEAD]
    for step in (RZ_SETTLE_OFF, RZ_SETTLE_HOLD, RZ_SETTLE_GAP, RZ_SETTLE_OFF):
        times.append(times[-1] + step)
    return tuple(zip(times, (1, 0, 1, 0, 1)))


def level(value):
    return "{vcore}" if value else "0"


def steps(start, initial, changes):
    # a PWL that holds the .param `initial` (a 0 or 1) until the first
    # change, so that an operating point can set the level at time 0
    held = "{vcore*" + initial + "}"
    points = [(0.0, held)]
    current = held
    for time, value in changes:
        points += [(time, current), (time + EDGE, level(value))]
        current = level(value)
    return " ".join(f"{time:g}n {value}" for time, value in points)


def symbol_changes(levels, start):
    # levels of symbols from `start`, as (edge time, new level) where they change
    changes = []
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            changes.append((start + index * RZ_SYMBOL, levels[index]))
    return changes


def sequence(pattern, before=4, after=2):
    # ROW and FORCE_A levels for the data, a symbol each, from RZ_T0 - before
    # symbols: ROW is high for OFF, FORCE_A high in every other symbol and in
    # the first data symbol
    data = [0] * before + [int(bit) for bit in pattern] + [0] * after
    row = [1 - bit for bit in data]
    force = [1 - (index - before) % 2 for index in range(len(data))]
    start = RZ_T0 - before * RZ_SYMBOL
    return start, row, force


def waves(pattern):
    start, row, force = sequence(pattern)
    return (steps(start, "row0", symbol_changes(row, start)),
            steps(start, "force0", symbol_changes(force, start)))


def idle_levels(pwl):
    # the neighbours' COL with every ON level (0) lifted to VCORE while idle
    return re.sub(r"(\S+n) 0(?= |$)", r"\1 {vcore*idle}", pwl)


def values(point):
    found = benches.values(point)
    rz_row, rz_force = waves(RZ_PATTERN)
    supply_row, supply_force = waves(RZ_PATTERN * RZ_REPEATS)
    found.update({
        "rz_pattern":   RZ_PATTERN,
        "rz_t0":        f"{RZ_T0:g}",
        "rz_repeats":   RZ_REPEATS,
        "rz_row":       rz_row,
        "rz_force":     rz_force,
        "rz_stop":      f"{RZ_STOP:g}",
        "settle_force": steps(0.0, "force0", settle_force()),
        "settle_stop":  f"{RZ_SETTLE_STOP:g}",
        "supply_row":   supply_row,
        "supply_force": supply_force,
        "supply_stop":  f"{RZ_SUPPLY_STOP:g}",
        "idle_col":     idle_levels(benches.aggressor_col()),
    })
    return found


def render(point, bench, **overrides):
    template = netlist.environment().get_template(f"rz_pixel/{bench}.sp.j2")
    return template.render(**(values(point) | overrides))


def write(point, folder="benches/rz_pixel", cases="tests/cases/rz_pixel"):
    return benches.write_decks(lambda bench, **overrides: render(point, bench, **overrides),
                               BENCHES, CASES, folder, cases)
