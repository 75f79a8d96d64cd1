# ==========================================================================
# rz_pixel : figures of the return-to-zero cell benches
# ==========================================================================

from scout_pixel.waves import MeasureError, figure

SUBPIXELS = ("a", "b")


def finals(found, case=None):
    # operating-point ON current of each subpixel in A, from the run log
    infix = f"{case}_" if case else ""
    currents = {}
    for subpixel in SUBPIXELS:
        name = f"ifinal_{infix}{subpixel}_ua"
        currents[subpixel] = figure(found, name) * 1e-6
        if currents[subpixel] <= 0:
            raise MeasureError(f"{name} is not positive: {currents[subpixel] * 1e6:g} uA")
    return currents
