# ==========================================================================
# dc.py : ON current of the near or far pixel
# ==========================================================================

from pathlib import Path

from scout_pixel.equations import ION_MAX_UA, ION_MIN_UA
from scout_pixel.waves import figure, read_log


def margin(current, low=ION_MIN_UA, high=ION_MAX_UA):
    return min(current - low, high - current)


def choose(near, far, nominal_near, nominal_far, low=ION_MIN_UA, high=ION_MAX_UA):
    # The choice uses the currents without mismatch, so that every sample
    # of one run reports the same pixel.
    if margin(nominal_far, low, high) < margin(nominal_near, low, high):
        return far
    return near


def figures(folder):
    found = read_log(Path(folder) / "run.log")
    near = figure(found, "ion_near_ua")
    far = figure(found, "ion_far_ua")
    nominal_near = figure(found, "nominal_near_ua")
    nominal_far = figure(found, "nominal_far_ua")
    return {"ion_ua": choose(near, far, nominal_near, nominal_far)}
