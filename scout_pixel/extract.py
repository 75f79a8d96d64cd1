# ==========================================================================
# extract.py : Magic extraction of the generators with merged fingers
# ==========================================================================

import re
from pathlib import Path

from scout_pixel import layout, layout_bias, netlist

FOLDER = Path("build/merged")
MERGED = FOLDER / "led_bias.spice"
FULL   = FOLDER / "led_bias.full.spice"

RZ_MERGED = FOLDER / "rz_bias.spice"
RZ_FULL   = FOLDER / "rz_bias.full.spice"

DEVICE   = re.compile(r"^X\S+(\s+\S+){4}\s+sky130_fd_pr__\S+(\s+[A-Za-z]+=\S+)*$")
CAPACITY = re.compile(r"^C\S+\s+\S+\s+\S+\s+[0-9.eE+-]+[a-zA-Z]*(\s+\$.*)?$")
MULTIPLE = re.compile(r"\s[Mm]=(\d+)(?=\s|$)")


class ExtractError(Exception):
    pass


def tcl(gds, cell, netlist_name, merge):
    template = netlist.environment().get_template("extract.tcl.j2")
    return template.render(gds=Path(gds).resolve(), cell=cell, netlist=netlist_name, merge=merge)


def merged_lines(text, cell, ports):
    """Magic's netlist with mult= beside every M=, so that the kit's mismatch
    term, which divides by sqrt(l*w*mult), sees the area of all the fingers."""
    lines = text.splitlines()
    header = f".subckt {cell} {' '.join(ports)}"
    if header not in lines:
        raise ExtractError(f"no line '{header}' in the extracted netlist")
    if ".ends" not in lines:
        raise ExtractError("the extracted netlist has no .ends")
    out = []
    devices = 0
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("*") or line in (header, ".ends"):
            out.append(line)
            continue
        if line.startswith("X"):
            if not DEVICE.match(line) or " mult=" in line:
                raise ExtractError(f"line {number} is not a kit device: {line}")
            devices += 1
            found = MULTIPLE.search(line)
            if found:
                line = f"{line} mult={found.group(1)}"
        elif not CAPACITY.match(line):
            raise ExtractError(f"line {number} cannot be read: {line}")
        out.append(line)
    if not devices:
        raise ExtractError("the extracted netlist holds no device")
    return out


def extract(gds=layout_bias.GDS, out=MERGED, merge=True, cell=layout_bias.TOP,
            ports=layout_bias.PORTS):
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractError(f"no layout at {gds}")
    out = Path(out)
    work = out.parent / (out.stem.replace(".", "_") + "_magic")
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{cell}.spice"
    raw.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(tcl(gds, cell, raw.name, merge))
    try:
        layout.magic(script)
    except layout.LayoutError as error:
        raise ExtractError(str(error)) from error
    if not raw.is_file():
        raise ExtractError(f"magic wrote no {raw}")
    lines = merged_lines(raw.read_text(), cell, ports)
    out.write_text("\n".join(lines) + "\n")
    return out


def main(full=False):
    path = extract(out=FULL if full else MERGED, merge=not full)
    print(f"wrote {path}")
    path = extract(layout_bias.RZ_GDS, RZ_FULL if full else RZ_MERGED, merge=not full,
                   cell=layout_bias.RZ_TOP, ports=layout_bias.RZ_PORTS)
    print(f"wrote {path}")
