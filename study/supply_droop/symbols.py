# ==========================================================================
# symbols.py : symbol shifts of a supply run around its edges
# ==========================================================================
# Run as python3 -m study.supply_droop.symbols from the project's root, so that
# scout_pixel comes from this tree and not from an installed copy.

import sys
from pathlib import Path

from scout_pixel.figures import supply
from scout_pixel.waves import figure, read_log, read_table, vector


def main(folder, *windows):
    folder = Path(folder)
    reference = figure(read_log(folder / "run.log"), "ion_op_ua") * 1e-6
    table = read_table(folder / "supply.txt")
    starts, shift = supply.shifts(vector(table, "time"), vector(table, "i(vjunc_dut)"), reference)
    worst = max(range(len(shift)), key=lambda k: abs(shift[k]))
    print(f"worst {shift[worst]:+.3f} % in the symbol from {starts[worst] * 1e9:.0f} ns")
    for window in windows or ("160:181", "220:241"):
        begin, end = (float(x) for x in window.split(":"))
        print("  " + " ".join(f"{s * 1e9:.0f}:{v:+.2f}" for s, v in zip(starts, shift)
                              if begin <= s * 1e9 < end))


if __name__ == "__main__":
    main(*sys.argv[1:])
