# ==========================================================================
# straps.py : hand calculation of the column tile's supply straps
# ==========================================================================

from dataclasses import dataclass

from scout_pixel.layout.devices import COL_WIDTH, VCORE_WIDTH, VOFF_WIDTH

# Magic's sky130A extraction, ohm per square
SHEET = {"met4": 0.047, "met5": 0.029}


class StrapError(Exception):
    pass


@dataclass(frozen=True)
class Piece:
    layer:  str
    width:  float           # um
    length: float           # um along the column, within one pixel pitch

    def ohms(self):
        if self.layer not in SHEET:
            raise StrapError(f"no sheet resistance for {self.layer}")
        if self.width <= 0 or self.length < 0:
            raise StrapError(f"a {self.layer} piece of {self.width} um by {self.length} um")
        return SHEET[self.layer] * self.length / self.width


def series(*ohms):
    return sum(ohms)


def parallel(*ohms):
    if any(value <= 0 for value in ohms):
        raise StrapError("a parallel branch of zero resistance")
    return 1.0 / sum(1.0 / value for value in ohms)


def ladder(pitch_ohms, currents):
    """Drop at each tap of a strap fed at one end, tap 0 nearest the feed.
    The segment before tap k carries the current of taps k and beyond."""
    if not currents:
        raise StrapError("no taps")
    drops = []
    drop = 0.0
    for index in range(len(currents)):
        drop += pitch_ohms * sum(currents[index:])
        drops.append(drop)
    return drops


def elmore(pitch_ohms, capacitance, taps):
    """Elmore delay to the last tap of a ladder of equal capacitances."""
    return pitch_ohms * capacitance * taps * (taps + 1) / 2


# --------------------------------------------------------------------------
# The tile
# --------------------------------------------------------------------------

def pitch_ohms(tile):
    """Resistance of each strap over one pixel pitch, from the drawing."""
    p = tile.pixel
    pitch = tile.pitch
    band = tile.band[1] - tile.band[0]
    vdda5 = Piece("met5", tile.vdda_x[1] - tile.vdda_x[0], pitch).ohms()
    wide = p.neck_y - 0.5
    vdda4 = series(Piece("met4", p.vdda_x[1] - p.neck_x[0], wide).ohms(),
                   Piece("met4", p.neck_x[1] - p.neck_x[0], pitch - wide).ohms())
    # VCORE: the strip alone beside the pad, the wider segment elsewhere
    strip = tile.strip_x[1] - tile.strip_x[0]
    wide = tile.vcore_x[1] - tile.vcore_x[0]
    vcore = series(parallel(Piece("met4", VCORE_WIDTH, band).ohms(),
                            Piece("met5", strip, band).ohms()),
                   parallel(Piece("met4", VCORE_WIDTH, pitch - band).ohms(),
                            Piece("met5", wide, pitch - band).ohms()))
    return {
        "VDDA":  parallel(vdda5, vdda4),
        "VCORE": vcore,
        "VSS":   Piece("met4", tile.vss_x[1] - tile.vss_x[0], pitch).ohms(),
        "VOFF":  Piece("met4", VOFF_WIDTH, pitch).ohms(),
        "COL":   Piece("met4", COL_WIDTH, pitch).ohms(),
    }


def main(current=384e-6, ccomp=637.5e-15, vcore=1.8):
    from scout_pixel import design
    from scout_pixel.layout import tile as tiles
    tile = tiles.ColumnTile(design.load())
    ohms = pitch_ohms(tile)
    pixels = tile.pixels
    print(f"{'strap':6s} {'pitch ohm':>10s} {'column ohm':>11s}")
    for name, value in ohms.items():
        print(f"{name:6s} {value:10.4f} {value * pixels:11.2f}")
    vdda = ladder(ohms["VDDA"], [current] * pixels)
    print(f"VDDA drop at the last pixel, all ON: {vdda[-1] * 1e3:.2f} mV")
    vss = ladder(ohms["VSS"], [0.0] * (pixels - 1) + [current])
    print(f"VSS rise at the last pixel, the last OFF: {vss[-1] * 1e3:.2f} mV")
    vss = ladder(ohms["VSS"], [current] * pixels)
    print(f"VSS rise at the last pixel, all OFF: {vss[-1] * 1e3:.2f} mV")
    delay = elmore(ohms["VCORE"], ccomp, pixels)
    print(f"VCORE Elmore delay to the last pixel: {delay * 1e12:.0f} ps")
    print(f"VCORE kick charge of the column: {ccomp * vcore * pixels * 1e12:.1f} pC")


if __name__ == "__main__":
    main()
