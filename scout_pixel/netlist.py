# ==========================================================================
# netlist.py : cell netlists from the design point
# ==========================================================================

from pathlib import Path

import jinja2

from scout_pixel import design

TEMPLATES = Path(__file__).parent / "templates"
CELLS = ("led_pixel", "led_bias")


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(point, cell):
    template = environment().get_template(f"{cell}.spice.j2")
    return template.render(pixel=point["pixel"], bias=point["bias"])


def write(point, folder="cells"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(render(point, cell))
        written.append(path)
    return written


def main(design_path=design.DESIGN, folder="cells"):
    for path in write(design.load(design_path), folder):
        print(f"wrote {path}")
