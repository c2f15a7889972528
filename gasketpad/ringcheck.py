"""Guard-ring check of the GDS that Magic writes."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# drawn layers that Magic writes for the types in tech.LAYERS
DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "diode": (81, 23),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "capm": (89, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "capm2": (97, 44),
    "met5": (72, 20),
    "glass": (76, 20),
}

# label texts (datatype 5) and port boxes (datatype 16) on the layers that carry ports
LABELED = {"poly": 66, "li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_DATATYPES = (5, 16)

KNOWN = set(DRAWN.values()) | {(layer, datatype) for layer in LABELED.values()
                               for datatype in LABEL_DATATYPES}

# From the ring's tap up to met5, each cut joining the layers beside it.
# Diffusion and poly are left out, because in the GDS a transistor's
# diffusion runs on under its gate and a resistor's poly joins its two ends.
STACK = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
         "via4", "met5")

# Licons along a ring must leave no stretch over 2 um. The middle of such a
# stretch on the 0.41 um wide ring of guard_ring.ptap_ring then sits behind
# about 1.2 squares of p+ tap (197 Ohm per square in the kit's extraction),
# some 240 Ohm, which keeps the ring far more conductive than the p-well
# (4.4 kOhm per square) whose carriers it collects.
GAP_NM = 2000


class RingCheckError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    name: str
    ring: str
    rail: str


NFET = Kind("nfet", "p+", "VSS")
NDIODE = Kind("n+ diode", "p+", "VSS")
PDIODE = Kind("p+ diode", "n+", "VDD")
KINDS = (NFET, NDIODE, PDIODE)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def at(point, dbu):
    return f"({um(point.x, dbu)}, {um(point.y, dbu)}) um"


def read(path):
    """The GDS's layout and its one top cell, after checking its layers."""
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path}: not a readable GDS ({error})") from None
    tops = layout.top_cells()
    if not tops:
        raise RingCheckError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingCheckError(f"{path}: {len(tops)} top cells ({names}), expected one")
    for index in layout.layer_indexes():
        if all(cell.shapes(index).is_empty() for cell in layout.each_cell()):
            continue
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in KNOWN:
            raise RingCheckError(f"{path}: layer {info.layer}/{info.datatype} is not one that "
                                 "Magic writes for our layouts")
    return layout, tops[0]


def flat(layout, top, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def rail_labels(layout, top):
    """Top-cell label texts, as (name, conductor, point)."""
    labels = []
    for name, layer in LABELED.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                labels.append((shape.text_string, name, shape.text_pos))
    return labels


def devices(regions):
    """Boxes of the devices to protect, by kind, in order of position."""
    diff, nwell, marker = regions["diff"], regions["nwell"], regions["diode"]
    outside = diff - nwell
    found = {
        NFET: outside.overlapping(regions["poly"]).not_interacting(marker),
        NDIODE: (outside & regions["nsdm"] & marker).merged(),
        PDIODE: (diff & nwell & regions["psdm"] & marker).merged(),
    }
    return {kind: sorted((polygon.bbox() for polygon in region.each()),
                         key=lambda box: (box.bottom, box.left))
            for kind, region in found.items()}


def loops_around(region, box):
    """Polygons of `region` less the box that have a hole holding the whole box, innermost first."""
    inside = db.Region(box)
    loops = []
    for polygon in (region - inside).each():
        for hole in range(polygon.holes()):
            opening = db.Polygon(list(polygon.each_point_hole(hole)))
            if (inside - db.Region(opening)).is_empty():
                loops.append((opening.area(), polygon))
    return [polygon for _, polygon in sorted(loops, key=lambda loop: loop[0])]


def point_on(polygon):
    return polygon.decompose_trapezoids()[0].bbox().center()


class Nets:
    """Flat connectivity from the tap up to met5, with the nets of the top cell's labels."""

    def __init__(self, layout, top, regions):
        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        self.taps = {"p+": regions["tap"] & regions["psdm"], "n+": regions["tap"] & regions["nsdm"]}
        layers = {name: regions[name] for name in STACK}
        # via3 on capm and via4 on capm2 land on the MIM top plates, not on
        # the metal under them
        layers["via3"] = regions["via3"] - regions["capm"]
        layers["via4"] = regions["via4"] - regions["capm2"]
        for name, region in list(self.taps.items()) + list(layers.items()):
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for tap in self.taps.values():
            self.extractor.connect(tap, layers["licon"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.extractor.connect(layers[lower], layers[upper])
        self.extractor.extract_netlist()

        self.rails = {}
        for name, conductor, point in rail_labels(layout, top):
            if conductor not in layers:
                continue
            net = self.extractor.probe_net(layers[conductor], point)
            if net is not None:
                self.rails.setdefault(name, set()).add(net.cluster_id)

    def tied(self, ring, polygon, rail):
        net = self.extractor.probe_net(self.taps[ring], point_on(polygon))
        return net is not None and net.cluster_id in self.rails.get(rail, set())


def gaps(polygon, licon, box, half_gap):
    """Boxes of the ring's stretches without licon that open its contacted loop."""
    ring = db.Region(polygon)
    covered = (licon & ring).sized(half_gap) & ring
    if loops_around(covered, box):
        return []
    bare = ring - covered
    opening = [piece.bbox() for piece in bare.each()
               if not loops_around(ring - db.Region(piece), box)]
    # Bare pieces that meet only at corners can open the loop together.
    return opening or [bare.bbox()]


def ring_failures(kind, box, rings, licon, nets, dbu):
    """What is missing around one device, from the innermost ring when none passes."""
    loops = loops_around(rings[kind.ring], box)
    if not loops:
        return [f"no closed {kind.ring} tap ring around it"]
    half_gap = round(GAP_NM / 2 / (dbu * 1000))
    first = None
    for polygon in loops:
        missing = [f"licons leave a stretch over {GAP_NM / 1000:g} um of the ring bare at "
                   f"{at(stretch.center(), dbu)}"
                   for stretch in gaps(polygon, licon, box, half_gap)]
        if not nets.tied(kind.ring, polygon, kind.rail):
            missing.append(f"ring not tied to {kind.rail}")
        if not missing:
            return []
        first = first or missing
    return first


def check(path):
    """Failure lines and summary lines of one GDS."""
    layout, top = read(path)
    regions = {name: flat(layout, top, *pair) for name, pair in DRAWN.items()}
    found = devices(regions)
    if not any(found.values()):
        raise RingCheckError(f"{path}: no nfet, n+ diode or p+ diode in {top.name}, nothing to check")

    dbu = layout.dbu
    rings = {"p+": (regions["tap"] & regions["psdm"]) - regions["nwell"],
             "n+": regions["tap"] & regions["nsdm"] & regions["nwell"]}
    nets = Nets(layout, top, regions)
    failures, summary = [], []
    for kind in KINDS:
        for box in found[kind]:
            for missing in ring_failures(kind, box, rings, regions["licon"], nets, dbu):
                failures.append(f"guard ring open: {top.name} {kind.name} at "
                                f"{at(box.center(), dbu)}: {missing}")
        if found[kind]:
            summary.append(f"{top.name}: {len(found[kind])} {kind.name}, each in a closed "
                           f"{kind.ring} ring with licons at most {GAP_NM / 1000:g} um apart, "
                           f"tied to {kind.rail}")
    return failures, summary


def main(argv):
    paths = argv[1:]
    if not paths:
        print("usage: python -m gasketpad.ringcheck GDS...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            failures, summary = check(path)
        except RingCheckError as error:
            print(f"ringcheck: {error}", file=sys.stderr)
            status = 2
            continue
        for line in failures or summary:
            print(line)
        if failures:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
