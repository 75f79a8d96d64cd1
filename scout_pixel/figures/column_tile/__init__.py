# ==========================================================================
# column_tile : figures of the column tile benches
# ==========================================================================

from scout_pixel.layout.tile import PIXELS
from scout_pixel.waves import MeasureError, figure


def currents(found, name, pixels=PIXELS):
    """Currents name_0_ua to name_{pixels-1}_ua from a run log, in uA, each
    positive."""
    values = []
    for index in range(pixels):
        key = f"{name}_{index}_ua"
        value = figure(found, key)
        if value <= 0:
            raise MeasureError(f"{key} is not positive: {value:g} uA")
        values.append(value)
    return values
