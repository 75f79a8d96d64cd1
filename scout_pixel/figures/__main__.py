# ==========================================================================
# __main__.py : prints a bench's figures from its run folder
# ==========================================================================

import importlib
import os
import sys
from pathlib import Path

from scout_pixel.waves import MeasureError


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: python3 -m scout_pixel.figures BENCH [RUN_FOLDER]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        module = importlib.import_module(f"scout_pixel.figures.{bench}")
    except ModuleNotFoundError:
        print(f"figures: no bench named {bench}", file=sys.stderr)
        return 2
    try:
        found = module.figures(folder)
    except MeasureError as error:
        print(f"figures: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
