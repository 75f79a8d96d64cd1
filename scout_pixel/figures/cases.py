# ==========================================================================
# cases.py : pixel-alone and row-edge cases, and the worse of them
# ==========================================================================

from pathlib import Path

from scout_pixel.waves import MeasureError, extreme, figure, read_log, read_table, vector

CASES   = ("alone", "edge")
VECTORS = ("time", "i(vjunction)", "v(xdut.ctrl)")


def load(folder, bench):
    # each case: its waveform table and its operating-point ON current in A
    folder = Path(folder)
    found = read_log(folder / "run.log")
    loaded = {}
    for case in CASES:
        final = figure(found, f"ifinal_{case}_ua") * 1e-6
        if final <= 0:
            raise MeasureError(f"final current of the {case} case is not positive: {final:g} A")
        loaded[case] = (read_table(folder / f"{bench}_{case}.txt"), final)
    return loaded


def core_level(table):
    # CTRL is timed at half of the VCORE that the run used
    vcore = vector(table, "v(vcore)")
    if vcore.max() - vcore.min() > 1e-6 * abs(vcore.max()) or vcore.max() <= 0:
        raise MeasureError("VCORE is not a steady positive supply in this run")
    return float(vcore[0]) / 2.0


def case_name(name, case):
    # err_3ns_pct of the edge case is err_3ns_edge_pct
    base, unit = name.rsplit("_", 1)
    return f"{base}_{case}_{unit}"


PICK = {
    "max":    max,
    "min":    min,
    "signed": extreme,
}


def worse(per_case, rules):
    # per_case: case -> {figure: value}; rules: figure -> max, min or signed
    if set(per_case) != set(CASES):
        raise MeasureError(f"expected the cases {', '.join(CASES)}, got {', '.join(sorted(per_case))}")
    result = {}
    for name, rule in rules.items():
        values = [per_case[case][name] for case in CASES]
        result[name] = PICK[rule](values)
    for case in CASES:
        for name in rules:
            result[case_name(name, case)] = per_case[case][name]
    return result


def measure_cases(folder, bench, measure, names, rules):
    # measure each case on its named vectors, CTRL level and final current
    per_case = {}
    for case, (table, final) in load(folder, bench).items():
        waves = [vector(table, name) for name in names]
        per_case[case] = measure(*waves, core_level(table), final)
    return worse(per_case, rules)
