# ==========================================================================
# dc.py : ON and OFF currents of both subpixels
# ==========================================================================

from pathlib import Path

from scout_pixel.figures.dc import margin
from scout_pixel.figures.rz_pixel import SUBPIXELS
from scout_pixel.waves import figure, read_log

PIXELS = tuple(f"{subpixel}_{place}" for subpixel in SUBPIXELS for place in ("near", "far"))
OFFS   = tuple(f"{kind}_{subpixel}" for kind in ("data", "force") for subpixel in SUBPIXELS)
INPUTS = (tuple(f"ion_{pixel}_ua" for pixel in PIXELS)
          + tuple(f"nominal_{pixel}_ua" for pixel in PIXELS)
          + tuple(f"ioff_{off}_na" for off in OFFS))


def figures(folder):
    found = read_log(Path(folder) / "run.log")
    inputs = {name: figure(found, name) for name in INPUTS}

    # The choice uses the currents without mismatch, so that every sample
    # of one run reports the same subpixel and pixel.
    chosen = min(PIXELS, key=lambda pixel: margin(inputs[f"nominal_{pixel}_ua"]))

    result = {"ion_ua":  inputs[f"ion_{chosen}_ua"],
              "ioff_na": max(inputs[f"ioff_{off}_na"] for off in OFFS)}
    return result | inputs
