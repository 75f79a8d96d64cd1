# ==========================================================================
# guard_ring.py : KLayout check of the pixel's p-tap guard ring
# ==========================================================================

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

# sky130 GDS layers
LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "via3":  (70, 44), "met4":  (71, 20), "via4":  (71, 44), "met5":  (72, 20),
    "hvi":   (75, 20), "psdm":  (94, 20), "polyres": (66, 13), "capm": (89, 44),
}
REQUIRED = ("diff", "tap", "poly", "licon", "li", "hvi", "psdm")
LABELS   = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
            "met4": (71, 5), "met5": (72, 5)}
STACK    = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")

ANODE  = "ANODE"
GROUND = "VSS"


class GuardRingError(Exception):
    """The check could not run."""


class Finding(Exception):
    """The ring is open or holds a thin-oxide device."""


# --------------------------------------------------------------------------
# Reading
# --------------------------------------------------------------------------

def read(path, cell=None):
    if db is None:
        raise GuardRingError("the klayout Python module is missing")
    path = Path(path)
    if not path.is_file():
        raise GuardRingError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingError(f"cannot read {path}: {error}") from error
    if cell is not None:
        if not layout.has_cell(cell):
            raise GuardRingError(f"{path} has no cell {cell}")
        top = layout.cell(cell)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GuardRingError(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    return layout, top


def layer_index(layout, name):
    number, datatype = LAYERS[name]
    return layout.find_layer(number, datatype)


# --------------------------------------------------------------------------
# Devices and nets
# --------------------------------------------------------------------------

def extract(layout, top):
    """Flat netlist of the MOS devices, with the top cell's labels."""
    for name in REQUIRED:
        index = layer_index(layout, name)
        if index is None or top.begin_shapes_rec(index).at_end():
            number, datatype = LAYERS[name]
            raise GuardRingError(f"layer {name} ({number}/{datatype}) is missing from the layout")

    # labels of the top cell only, so that kit cell pins name no net
    texts = {}
    for metal, (number, datatype) in LABELS.items():
        source = layout.find_layer(number, datatype)
        target = layout.layer()
        if source is not None:
            for shape in top.shapes(source).each():
                if shape.is_text():
                    top.shapes(target).insert(shape.text)
        texts[metal] = target
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {}
    for name in LAYERS:
        index = layer_index(layout, name)
        if index is None:
            index = layout.layer()
        region[name] = l2n.make_polygon_layer(index, name)
    label = {metal: l2n.make_text_layer(index, f"{metal}_label") for metal, index in texts.items()}

    gate = region["diff"] & region["poly"]
    source_drain = region["diff"] - region["poly"]
    l2n.register(source_drain, "source_drain")

    # a poly resistor body and a MIM dielectric separate their two nets
    region["poly"] = region["poly"] - region["polyres"]
    l2n.register(region["poly"], "poly_wire")
    region["via3"] = region["via3"] - region["capm"]
    l2n.register(region["via3"], "via3_wire")

    for lower, upper in ((source_drain, region["licon"]), (region["tap"], region["licon"]),
                         (region["poly"], region["licon"]), (region["licon"], region["li"])):
        l2n.connect(lower, upper)
    for layer in [source_drain] + [region[name] for name in ("tap", "poly", "licon") + STACK]:
        l2n.connect(layer)
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(region[lower], region[upper])
    for metal, layer in label.items():
        l2n.connect(region[metal], layer)
    l2n.extract_netlist()
    return l2n, region, gate, source_drain


def inner_point(polygon):
    return polygon.decompose_convex()[0].bbox().center()


def devices(l2n, gate, source_drain, hvi):
    """Each gate with its oxide and the nets of the diffusion beside it."""
    found = []
    for polygon in gate.each_merged():
        area = db.Region(polygon)
        nets = []
        for side in source_drain.interacting(area).each():
            net = l2n.probe_net(source_drain, inner_point(side))
            if net is not None and net not in nets:
                nets.append(net)
        found.append({"gate": area, "thick": (area - hvi).is_empty(), "nets": nets,
                      "at": polygon.bbox().center()})
    if not found:
        raise GuardRingError("the layout holds no transistor gate")
    return found


def net_name(net):
    return net.name or ""


def anode_devices(found, anode=ANODE):
    """Devices on the anode, and on the unlabelled nodes that they share.

    In the pixel these are t3 and t4 on ANODE, then t2, t3 and t7 on node D.
    """
    on_anode = [entry for entry in found if any(net_name(net) == anode for net in entry["nets"])]
    if not on_anode:
        raise GuardRingError(f"no device has a source or drain on the net labelled {anode}")
    inner = {net.cluster_id for entry in on_anode for net in entry["nets"] if not net_name(net)}
    chosen = list(on_anode)
    for entry in found:
        if entry not in chosen and any(net.cluster_id in inner for net in entry["nets"]):
            chosen.append(entry)
    return chosen


# --------------------------------------------------------------------------
# Ring
# --------------------------------------------------------------------------

def rings(ptap):
    """Each closed p-tap loop with the area that it encloses."""
    found = []
    for polygon in ptap.each_merged():
        if polygon.holes() == 0:
            continue
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        found.append((db.Region(polygon), hull - db.Region(polygon)))
    return found


def check(path, cell=None, anodes=(ANODE,)):
    # one closed ring for each anode's devices; the counts of anode gates
    layout, top = read(path, cell)
    l2n, region, gate, source_drain = extract(layout, top)
    ptap = (region["tap"] & region["psdm"]).merged()
    found = devices(l2n, gate, source_drain, region["hvi"])
    return [check_anode(l2n, region, ptap, found, name, layout.dbu) for name in anodes]


def check_anode(l2n, region, ptap, found, name, um):
    anode = anode_devices(found, name)

    around = None
    for ring, inside in rings(ptap):
        if all((entry["gate"] - inside).is_empty() for entry in anode):
            around = (ring, inside)
            break
    if around is None:
        box = db.Region()
        for entry in anode:
            box += entry["gate"]
        box = box.bbox()
        raise Finding(f"ring open: no closed p-tap ring around the {len(anode)} {name} gate(s) in "
                      f"({box.left * um:.2f}, {box.bottom * um:.2f}) to "
                      f"({box.right * um:.2f}, {box.top * um:.2f})")

    ring, inside = around
    thin = [entry for entry in found if not entry["thick"] and not (entry["gate"] & inside).is_empty()]
    if thin:
        where = ", ".join(f"({e['at'].x * um:.2f}, {e['at'].y * um:.2f})" for e in thin)
        raise Finding(f"logic device inside the {name} ring: {len(thin)} thin-oxide gate(s) at {where}")

    piece = next(iter(ring.each())).decompose_convex()[0]
    probe = l2n.probe_net(region["tap"], piece.bbox().center())
    if probe is None or net_name(probe) != GROUND:
        raise Finding(f"{name} ring not on {GROUND}: its net is {net_name(probe) if probe else 'unknown'}")
    return len(anode)


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring", description="p-tap guard ring of the pixel")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--anode", action="append", help=f"anode net, once for each ring (default {ANODE})")
    arguments = parser.parse_args(argv)
    anodes = arguments.anode or [ANODE]
    try:
        counts = check(arguments.gds, arguments.cell, anodes)
    except GuardRingError as error:
        print(f"guard ring: error: {error}", file=sys.stderr)
        return 2
    except Finding as finding:
        print(f"guard ring: FAIL: {finding}")
        return 1
    for name, count in zip(anodes, counts):
        print(f"guard ring: pass: closed p-tap ring on {GROUND} around {count} {name} gate(s), "
              f"no thin-oxide gate inside")
    return 0


if __name__ == "__main__":
    sys.exit(main())
