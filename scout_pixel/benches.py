# ==========================================================================
# benches.py : bench decks from their templates
# ==========================================================================

from pathlib import Path

from scout_pixel import design, equations, netlist

# pixels of a row besides the one under test
ROW_COPIES = 31

BENCHES = ("dc", "settle", "alternate", "isi", "powerup", "supply")
CASES   = {"supply_32": ("supply", {"real": 31}),
           "settle_32": ("settle", {"real": 32})}

# --------------------------------------------------------------------------
# Supply bench timing, ns
# --------------------------------------------------------------------------
# The droop and recovery edges start 1 ns into a symbol, so that each edge
# lies inside one symbol of the grid. A second run keeps the aggressors
# toggling from T_START to the end, with the droop in a symbol in which
# they turn ON and the recovery one symbol later than in the first run, in
# a symbol in which they turn OFF, so that each edge meets the line step
# that adds to it.

SYMBOL    = 3.0
EDGE      = 0.05
LINE      = 32
T_START   = 10.0
TOGGLES   = 10
HOLD      = 60.0
T_DROOP   = T_START + 53 * SYMBOL + 1.0
T_RECOVER = T_START + 73 * SYMBOL + 1.0
T_STOP    = T_START + 93 * SYMBOL

T_RECOVER_TOGGLING = T_RECOVER + SYMBOL

# --------------------------------------------------------------------------
# Return-to-zero cell timing, ns
# --------------------------------------------------------------------------
# Symbol k of the pattern starts at RZ_T0 + k symbols. Subpixel A carries
# the odd symbols and B the even ones, and one OFF symbol follows the
# pattern. The supply bench repeats the pattern RZ_REPEATS times.

RZ_PATTERN     = "0110111001"
RZ_T0          = 10.0
RZ_SYMBOL      = 3.0
RZ_REPEATS     = 9
RZ_STOP        = RZ_T0 + (len(RZ_PATTERN) + 1) * RZ_SYMBOL + 1.0
RZ_SUPPLY_STOP = RZ_T0 + (len(RZ_PATTERN) * RZ_REPEATS + 1) * RZ_SYMBOL + 1.0

# settle: A ON for the lead, forced OFF one symbol and held ON, then B ON
# for the gap, forced OFF one symbol and held ON to the end
RZ_SETTLE_LEAD = 10.0
RZ_SETTLE_OFF  = 3.0
RZ_SETTLE_HOLD = 15.0
RZ_SETTLE_GAP  = 12.0
RZ_SETTLE_STOP = RZ_SETTLE_LEAD + 2 * (RZ_SETTLE_OFF + RZ_SETTLE_HOLD) + RZ_SETTLE_GAP


def toggling(start=T_START, toggles=TOGGLES):
    """PWL points of a line ON (low) from 0, changing every symbol from
    start, and its last level."""
    points = [(0.0, "0"), (start, "0")]
    level = "0"
    for k in range(toggles):
        new = "{vcore}" if level == "0" else "0"
        time = start + k * SYMBOL
        points += [(time, level), (time + EDGE, new)] if k else [(time + EDGE, new)]
        level = new
    return points, level


def pwl(points):
    return " ".join(f"{time:g}n {value}" for time, value in points)


def aggressor_col():
    points, level = toggling()
    hold = T_START + TOGGLES * SYMBOL
    if level != "0":
        raise ValueError("the toggling must end with the aggressors ON")
    points += [(hold, "0"), (hold + EDGE, "{vcore}"),
               (hold + HOLD, "{vcore}"), (hold + HOLD + EDGE, "0")]
    return pwl(points)


def values(point):
    led = equations.led_fit()
    return {
        "iref_ua":       point["bias"]["iref_ua"],
        "led_is":        f"{led.saturation_current:.6e}",
        "led_nvt":       f"{led.emission_voltage:.6f}",
        "led_c_ff":      f"{equations.LED_COUNT * equations.LED_CAPACITANCE * 1e15:.1f}",
        "vdda":          equations.VDDA,
        "row_copies":    ROW_COPIES,
        "aggressors":    LINE - 1,
        "real":          1,
        "t_start":       f"{T_START:g}",
        "t_droop":       f"{T_DROOP:g}",
        "t_recover":     f"{T_RECOVER:g}",
        "t_recover_toggling": f"{T_RECOVER_TOGGLING:g}",
        "t_stop":        f"{T_STOP:g}",
        "aggressor_col": aggressor_col(),
    }


def render(point, bench, **overrides):
    template = netlist.environment().get_template(f"{bench}.sp.j2")
    return template.render(**(values(point) | overrides))


def write_decks(render_deck, names, variants, folder, cases):
    # each bench into folder, and each case (a bench with its overrides) into cases
    written = []
    for name, target, overrides in ([(bench, Path(folder) / f"{bench}.sp", {}) for bench in names]
                                    + [(bench, Path(cases) / f"{case}.sp", extra)
                                       for case, (bench, extra) in variants.items()]):
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(render_deck(name, **overrides))
        written.append(target)
    return written


def write(point, folder="benches", cases="tests/cases"):
    return write_decks(lambda bench, **overrides: render(point, bench, **overrides),
                       BENCHES, CASES, folder, cases)


def main(design_path=design.DESIGN, folder="benches", rz_path=design.RZ_DESIGN):
    from scout_pixel import rz_benches, tile_benches

    written = write(design.load(design_path), folder)
    written += rz_benches.write(design.load_rz(rz_path, design_path), f"{folder}/rz_pixel")
    written += tile_benches.write(design.load(design_path), f"{folder}/column_tile")
    for path in written:
        print(f"wrote {path}")
