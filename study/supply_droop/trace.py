# ==========================================================================
# trace.py : line and node voltages around a droop edge
# ==========================================================================
# Run as python3 -m study.supply_droop.trace from the project's root, so that
# scout_pixel comes from this tree and not from an installed copy.

import sys
from pathlib import Path

import numpy as np

from scout_pixel.waves import read_table, vector

COLUMNS = ("vsource", "vcasc", "xdut.cl", "xdut.a")


def table(folder):
    found = sorted(Path(folder).glob("**/supply.txt"))
    if not found:
        raise SystemExit(f"no supply.txt under {folder}")
    return read_table(found[0])


def main(folder, start="166", stop="176", step="0.5"):
    data = table(folder)
    time = vector(data, "time") * 1e9
    vdda = vector(data, "v(vdda)")
    current = vector(data, "i(vjunc_dut)") * 1e6
    base = np.interp(float(start), time, current)
    waves = {name: vector(data, f"v({name})") - vdda for name in COLUMNS}
    print(f"{'t/ns':>7} {'vdda':>7} {'i/uA':>8} " + " ".join(f"{n + '-vdda':>12}" for n in COLUMNS))
    for t in np.arange(float(start), float(stop) + 1e-9, float(step)):
        row = [np.interp(t, time, waves[n]) for n in COLUMNS]
        print(f"{t:7.2f} {np.interp(t, time, vdda):7.4f} {np.interp(t, time, current):8.2f} "
              + " ".join(f"{v * 1e3:10.2f}mV" for v in row))

    # symbol means against the operating point, lines in mV
    print(f"{'symbol':>7} {'i/uA':>8} " + " ".join(f"{n + '-vdda':>12}" for n in COLUMNS))
    for t0 in np.arange(163.0, 181.0, 3.0):
        inside = (time >= t0) & (time <= t0 + 3.0)
        span = time[inside][-1] - time[inside][0]
        mean = np.trapezoid(current[inside], time[inside]) / span
        lines = [(np.trapezoid(waves[n][inside], time[inside]) / span - waves[n][0]) * 1e3
                 for n in COLUMNS]
        print(f"{t0:7.0f} {mean:8.2f} " + " ".join(f"{v:+10.2f}mV" for v in lines))


if __name__ == "__main__":
    main(*sys.argv[1:])
