# ==========================================================================
# netlist.py : cell netlists from the design point
# ==========================================================================

from pathlib import Path

import jinja2

from scout_pixel import design

TEMPLATES = Path(__file__).parent / "templates"
CELLS    = ("led_pixel", "led_bias")
RZ_CELLS = ("rz_pixel", "rz_bias")
TILE     = "column_tile"
RZ_ARRAY = "rz_array"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(point, cell):
    template = environment().get_template(f"{cell}.spice.j2")
    return template.render(**point)


def write(point, folder="cells", cells=CELLS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        path.write_text(render(point, cell))
        written.append(path)
    return written


def write_tile(folder="cells", pixels=None):
    from scout_pixel.layout import tile
    pixels = pixels or tile.PIXELS
    path = Path(folder) / f"{TILE}.spice"
    text = environment().get_template(f"{TILE}.spice.j2").render(pixels=pixels,
                                                                  ports=tile.ports(pixels))
    path.write_text(text)
    return path


def write_rz_array(folder="cells"):
    from scout_pixel.layout import rz, rz_array
    path = Path(folder) / f"{RZ_ARRAY}.spice"
    cells = [(row, col) for row in range(rz_array.ROWS) for col in range(rz_array.COLS)]
    nets = {cell: [rz_array.net(pin, *cell) for pin in rz.PORTS] for cell in cells}
    text = environment().get_template(f"{RZ_ARRAY}.spice.j2").render(
        rows=rz_array.ROWS, cols=rz_array.COLS, ports=rz_array.ports(), nets=nets)
    path.write_text(text)
    return path


def main(design_path=design.DESIGN, folder="cells", rz_path=design.RZ_DESIGN):
    written = write(design.load(design_path), folder)
    written += write(design.load_rz(rz_path, design_path), folder, RZ_CELLS)
    written.append(write_tile(folder))
    written.append(write_rz_array(folder))
    for path in written:
        print(f"wrote {path}")
