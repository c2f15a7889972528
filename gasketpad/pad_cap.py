"""PAD capacitance by part, each part read from the drawing or from a planned floorplan.

The junctions come from the kit's diode cards (pad_sizing.junction_ff). The
metal parts take their unit capacitances from the extract section of the
kit's Magic tech file, the same tables that Magic's extraction uses, and
their areas, edges and gaps from the drawn cell. Each part is tied to the
net on its far side, so that it can be held to Magic's lumped capacitances
of the extracted cell.
"""

import math
import re
from dataclasses import dataclass

import klayout.db as db

from . import clamp_sizing, pad_sizing, tech
from .magic import Flat
from .primitives import bond_pad, diode_strip

# the nominal extract style of libs.tech/magic/sky130A.tech
TECH_FILE = ("libs.tech", "magic", "sky130A.tech")
NOMINAL = "()"
PLANES = {tech.LI: "locali", tech.MET1: "metal1", tech.MET2: "metal2", tech.MET3: "metal3",
          tech.MET4: "metal4", tech.MET5: "metal5"}
METALS = (tech.LI, tech.MET1, tech.MET2, tech.MET3, tech.MET4, tech.MET5)
VIAS = {tech.MCON: (tech.LI, tech.MET1), tech.VIA1: (tech.MET1, tech.MET2),
        tech.VIA2: (tech.MET2, tech.MET3), tech.VIA3: (tech.MET3, tech.MET4),
        tech.VIA4: (tech.MET4, tech.MET5)}
# the types that Magic's tables name for each plane's wiring
WIRING = {"locali": "allli", "metal1": "allm1", "metal2": "allm2", "metal3": "allm3",
          "metal4": "allm4", "metal5": "allm5"}
SUBSTRATE = "nwell,pwell"
# poly and its contact types, as the tables name them
POLY_TYPES = "*poly"
DIFFUSION = "allactivenonfet"


class CapacitanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tables:
    """Magic's unit capacitances of the wiring planes, aF per um2 and aF per um."""
    area: dict
    fringe: dict
    sidewall: dict
    overlap: dict
    side_overlap: dict

    def over(self, upper, lower):
        """Area capacitance of an upper metal over a lower one, or over the substrate when lower is None."""
        if lower is None:
            return self.area[PLANES[upper]]
        return self.overlap[(PLANES[upper], PLANES[lower])]

    def side(self, layer, gap_um):
        """Sidewall coupling between two parallel edges on one layer at a gap, aF per um."""
        if not gap_um > 0:
            raise CapacitanceError(f"a gap of {gap_um} um on {layer}")
        cap, offset = self.sidewall[PLANES[layer]]
        return cap / (gap_um + offset)


def tech_file():
    path = tech.kit_path().joinpath(*TECH_FILE)
    if not path.is_file():
        raise CapacitanceError(f"Magic tech file {path} not found")
    return path


def nominal_lines(text):
    """The lines of the extract section that the nominal variant reads."""
    start = re.search(r"^extract\s*$", text, re.MULTILINE)
    if not start:
        raise CapacitanceError("no extract section in the Magic tech file")
    active = True
    for line in text[start.end():].splitlines():
        words = line.split()
        if words[:1] == ["end"]:
            return
        if words[:1] == ["variants"]:
            choices = "".join(words[1:]).split(",")
            active = choices == ["*"] or NOMINAL in choices
            continue
        if active and words and not words[0].startswith("#"):
            yield words


def read_tables(path=None):
    """Magic's area, fringe, sidewall, overlap and side overlap capacitances of li and met1 to met5."""
    text = (path or tech_file()).read_text(errors="replace")
    area, fringe, sidewall, overlap, side_overlap = {}, {}, {}, {}, {}
    wiring = {types: plane for plane, types in WIRING.items()}
    for words in nominal_lines(text):
        keyword = words[0]
        if words[1:3] == [POLY_TYPES, "active"] and keyword in ("defaultareacap", "defaultperimeter"):
            try:
                value = float(words[3])
            except (ValueError, IndexError):
                raise CapacitanceError(f"unparsed line in the Magic tech file: {' '.join(words)}") from None
            (area if keyword == "defaultareacap" else fringe)["poly"] = value
            continue
        if not keyword.startswith("default") or len(words) < 4 or words[1] not in wiring:
            continue
        plane = wiring[words[1]]
        if words[2] != plane:
            raise CapacitanceError(f"unparsed line in the Magic tech file: {' '.join(words)}")
        try:
            values = [float(word) for word in words[3:]] if keyword in (
                "defaultareacap", "defaultperimeter", "defaultsidewall") else None
            if keyword in ("defaultoverlap", "defaultsideoverlap"):
                other, other_plane, value = words[3], words[4], float(words[5])
        except (ValueError, IndexError):
            raise CapacitanceError(f"unparsed line in the Magic tech file: {' '.join(words)}") from None
        if keyword == "defaultareacap":
            area[plane] = values[0]
        elif keyword == "defaultperimeter":
            fringe[plane] = values[0]
        elif keyword == "defaultsidewall":
            if len(values) != 2:
                raise CapacitanceError(f"sidewall of {plane} without its offset")
            sidewall[plane] = tuple(values)
        elif keyword in ("defaultoverlap", "defaultsideoverlap"):
            table = overlap if keyword == "defaultoverlap" else side_overlap
            if other == SUBSTRATE:
                key = (plane, "well")
            elif other == DIFFUSION:
                key = (plane, "active")
            elif other in wiring and other_plane == wiring[other]:
                key = (plane, other_plane)
            else:
                continue
            table[key] = value
    tables = Tables(area, fringe, sidewall, overlap, side_overlap)
    check_tables(tables)
    return tables


def check_tables(tables):
    planes = list(WIRING)
    wanted = [("area", plane) for plane in planes + ["poly"]]
    wanted += [("fringe", plane) for plane in planes + ["poly"]]
    wanted += [("sidewall", plane) for plane in planes]
    wanted += [("overlap", (upper, lower)) for index, upper in enumerate(planes)
               for lower in planes[:index]]
    for table, key in wanted:
        value = getattr(tables, table).get(key)
        values = value if isinstance(value, tuple) else (value,)
        if value is None or not all(isinstance(v, float) and math.isfinite(v) and v > 0
                                    for v in values):
            raise CapacitanceError(f"the Magic tech file has no {table} capacitance for {key}")


# shapes and nets

def box(rect):
    return db.Box(rect.x0, rect.y0, rect.x1, rect.y1)


def regions(shapes):
    """Merged regions of each layer from a mapping of layer to rectangles."""
    found = {}
    for layer, rects in shapes.items():
        region = db.Region()
        for rect in rects:
            region.insert(box(rect))
        found[layer] = region.merged()
    return found


def layer_shapes(layout):
    shapes = {}
    for layer, rect in layout.shapes:
        shapes.setdefault(layer, []).append(rect)
    return shapes


def nets(layers, seeds):
    """The metal of each net on each layer, grown from its seed through the vias.

    `seeds` maps a net to (layer, rectangle). Metal that no seed reaches
    stays out of every net.
    """
    empty = db.Region()
    found = {}
    for net, (layer, rect) in seeds.items():
        if layer not in METALS:
            raise CapacitanceError(f"the seed of {net} is on {layer}, not a metal")
        grown = {metal: db.Region() for metal in METALS}
        grown[layer] = layers.get(layer, empty).interacting(db.Region(box(rect)))
        if grown[layer].is_empty():
            raise CapacitanceError(f"no {layer} under the seed of {net}")
        while True:
            size = sum(region.count() for region in grown.values())
            for via, (lower, upper) in VIAS.items():
                cuts = layers.get(via, empty)
                for near, far in ((lower, upper), (upper, lower)):
                    joined = cuts.interacting(grown[near])
                    grown[far] = grown[far] + layers.get(far, empty).interacting(joined)
                    grown[far] = grown[far].merged()
            if sum(region.count() for region in grown.values()) == size:
                break
        found[net] = grown
    for first in found:
        for second in found:
            if first < second and any(not (found[first][metal] & found[second][metal]).is_empty()
                                       for metal in METALS):
                raise CapacitanceError(f"nets {first} and {second} share metal")
    return found


def um2(region):
    return region.area() / 1e6


def um(edges):
    return edges.length() / 1e3


# the diode blocks' fingers

@dataclass(frozen=True)
class Section:
    """Gaps between a strip finger's wiring and its neighbouring tap finger's, um."""
    li_gap_um: float
    metal1_gap_um: float


def drawn_section(layout, block):
    """The gaps of a drawn block, read from its first strip and the tap finger left of it."""
    strip, tap = block.strip_rects[0], block.tap_rects[0]
    gaps = []
    for layer in (tech.LI, tech.MET1):
        def inside(finger):
            rects = [rect for rect in layout.on(layer) if finger.x0 - 1000 < rect.x0
                     and rect.x1 < finger.x1 + 1000 and rect.y0 < finger.y1 and finger.y0 < rect.y1
                     and finger.x0 <= (rect.x0 + rect.x1) / 2 <= finger.x1]
            if not rects:
                raise CapacitanceError(f"no {layer} over the finger at x = {finger.x0} nm")
            return rects
        gaps.append((min(rect.x0 for rect in inside(strip))
                     - max(rect.x1 for rect in inside(tap))) / 1000)
    return Section(*gaps)


def planned_section(width_nm, tap_nm):
    """The gaps of a block that diode_strip.draw would paint at these strip and tap widths."""
    li_gap = (diode_strip.SPACING_NM + diode_strip.strip_contact_inset(width_nm)
              + diode_strip.tap_contact_inset(tap_nm))
    return Section(li_gap / 1000, (li_gap - 2 * tech.RULES["m1.4"]) / 1000)


def finger_af_per_um(tables, section, stacked=()):
    """Capacitance from a strip finger to its tap neighbour per um of tap-facing edge, aF.

    Each facing edge couples to the tap finger's edge on li and met1 by
    Magic's sidewall term over the gap, and its fringe ends on the tap and
    the well or substrate of the tap's net beneath the gap. `stacked` adds
    metals that both fingers carry at the met1 gap, such as a via stack
    beside a tap strap.
    """
    total = 0.0
    for layer, gap in ((tech.LI, section.li_gap_um), (tech.MET1, section.metal1_gap_um),
                       *((layer, section.metal1_gap_um) for layer in stacked)):
        total += tables.side(layer, gap) + tables.fringe[PLANES[layer]]
    return total


# a net's metal by what lies beneath it

FLOATING = "floating"
# Magic's sidehalo of the kit's extract style
SIDE_HALO_NM = 8000


def beneath_ff(tables, layers, found, net, only):
    """Capacitance of some of a net's metal to its surroundings, fF by the net on the far side.

    `only` maps each layer to the region of the net's metal that the part
    holds. Each layer's metal is taken from the top: over metal of its own
    net it adds nothing, over another net's metal the overlap table counts
    it to that net, and over nothing the area table counts it to the well
    (VDD) or the substrate (VSS), and the edges of another net's metal
    beneath it by the side overlap table. Another net's metal that is the
    first above it counts by the overlap and side overlap tables too, and another net's metal on
    the same layer within Magic's side halo by the sidewall term, in place
    of the fringe of the facing edge. The fringe of every other edge that
    does not stand on its own net's lower metal ends on the well or the
    substrate. Metal that belongs to no net is counted under FLOATING.
    """
    empty = db.Region()
    well = layers.get(tech.NWELL, empty)
    totals = {}

    def add(other, af):
        totals[other] = totals.get(other, 0.0) + af / 1000

    for index, layer in enumerate(METALS):
        mine = found[net][layer] & only.get(layer, empty)
        if mine.is_empty():
            continue
        remaining = mine
        own_below = empty
        for lower in reversed(METALS[:index]):
            under = remaining & layers.get(lower, empty)
            owners = empty
            for other, metal in found.items():
                part = under & metal[lower]
                owners = owners + part
                if other != net and not part.is_empty():
                    add(other, um2(part) * tables.over(layer, lower))
                    edges = metal[lower].edges().inside_part(remaining)
                    add(other, um(edges) * tables.side_overlap[(PLANES[lower], PLANES[layer])])
            stray = under - owners
            if not stray.is_empty():
                add(FLOATING, um2(stray) * tables.over(layer, lower))
            own_below = own_below + found[net][lower]
            remaining = remaining - layers.get(lower, empty)
        exposed = mine
        for upper in METALS[index + 1:]:
            over = exposed & layers.get(upper, empty)
            for other, metal in found.items():
                part = over & metal[upper]
                if other != net and not part.is_empty():
                    add(other, um2(part) * tables.over(upper, layer))
                    edges = metal[upper].edges().inside_part(exposed)
                    add(other, um(edges) * tables.side_overlap[(PLANES[upper], PLANES[layer])])
            exposed = exposed - layers.get(upper, empty)
        add("VDD", um2(remaining & well) * tables.area[PLANES[layer]])
        add("VSS", um2(remaining - well) * tables.area[PLANES[layer]])
        facing = db.Edges()
        for other, metal in found.items():
            if other != net:
                pairs = mine.separation_check(metal[layer], SIDE_HALO_NM, False, db.Metrics.Projection)
                for pair in pairs.each():
                    add(other, pair.first.length() / 1000 * tables.side(layer, pair.distance() / 1000))
                facing = facing + pairs.first_edges()
        edges = mine.edges().outside_part(own_below.merged()) - facing.merged()
        fringe = tables.fringe[PLANES[layer]]
        add("VDD", um(edges.inside_part(well)) * fringe)
        add("VSS", um(edges.outside_part(well)) * fringe)
    return totals


# the parts of a drawn pad cell or slot

@dataclass(frozen=True)
class Part:
    """One part of the PAD capacitance: its side (PAD, or CORE behind Riso), the net on its far side, fF."""
    name: str
    side: str
    net: str
    ff: float


def grown_fingers(block):
    """The region of a block's fingers that finger_af_per_um counts, on li and met1."""
    region = db.Region()
    for rect in block.strip_rects + block.tap_rects:
        region.insert(db.Box(rect.x0 - 1000, rect.y0 - 1000, rect.x1 + 1000, rect.y1 + 1000))
    return region.merged()


def head_ff(tables, rect):
    """A poly resistor's contact head over the substrate, fF."""
    return (rect.width * rect.height / 1e6 * tables.area["poly"]
            + 2 * (rect.width + rect.height) / 1e3 * tables.fringe["poly"]) / 1000


def drawn_parts(pad_cell, slot=None, tables=None, fet=None, others=None):
    """The parts of gp_ain's PAD capacitance, or of the slot's when a slot is given.

    `others` names further nets of the drawing by a seed each, (layer, rectangle).
    """
    from .cells import clamp

    tables = tables or read_tables()
    if slot is None:
        top, cells, dy = pad_cell.layout, [], 0
    else:
        fet = fet or clamp.clamp_fet()[0]
        top, cells = slot.layout, [slot.pad.layout, slot.clamp.layout, fet]
    flat = Flat(top, cells)
    dy = flat.offsets[pad_cell.layout.name][1]
    layers = regions(flat.shapes)

    def placed(rect):
        return rect.moved(0, dy)

    seeds = {"PAD": (tech.MET5, placed(pad_cell.pad.metal5))}
    for net in ("VDD", "VSS", "CORE"):
        port = next(port for port in top.ports if port.name == net)
        seeds[net] = (port.layer, port.rect)
    seeds.update(others or {})
    found = nets(layers, seeds)

    fingers = db.Region()
    parts = []
    for key, side, net, label in (("dp", "PAD", "VDD", "Dp's fingers"), ("dn", "PAD", "VSS", "Dn's fingers"),
                                  ("dp2", "CORE", "VDD", "Dp2's fingers"),
                                  ("dn2", "CORE", "VSS", "Dn2's fingers")):
        block = pad_cell.diodes[key]
        edge_um = block.strips * 2 * block.length_nm / 1000
        section = drawn_section(pad_cell.layout, block)
        parts.append(Part(label, side, net, finger_af_per_um(tables, section) * edge_um / 1000))
        fingers = fingers + grown_fingers(block).moved(0, dy)
    fingers = fingers.merged()

    everywhere = db.Region(db.Box(-10 ** 9, -10 ** 9, 10 ** 9, 10 ** 9))
    strip = db.Region(box(placed(pad_cell.pad.metal4)))
    route = db.Region()
    for rect in (slot.core_route if slot else []):
        route.insert(box(rect))
    groups = (
        ("PAD", "bond pad", {tech.MET5: everywhere, tech.MET4: strip}),
        ("PAD", "landing and drops", {tech.MET2: everywhere, tech.MET3: everywhere,
                                      tech.MET4: everywhere - strip}),
        ("PAD", "strip buses", {tech.LI: everywhere - fingers, tech.MET1: everywhere - fingers}),
        ("CORE", "CORE's wiring in gp_ain", {layer: everywhere - fingers - route for layer in METALS}),
        ("CORE", "CORE's run", {tech.MET2: route}),
    )
    for side, label, only in groups:
        for net, ff in sorted(beneath_ff(tables, layers, found, side, only).items()):
            # PAD's own parts hold what lies between PAD and CORE
            if ff > 0 and not (side == "CORE" and net == "PAD"):
                parts.append(Part(label, side, net, ff))

    core_end, pad_end = pad_cell.resistor.ends
    for side, end, label in (("PAD", pad_end, "Riso's PAD head"), ("CORE", core_end, "Riso's CORE head")):
        heads = [rect for rect in pad_cell.layout.on(tech.RES_CONTACT) if rect.x0 <= end.x0
                 and end.x1 <= rect.x1 and rect.y0 <= end.y0 and end.y1 <= rect.y1]
        if len(heads) != 1:
            raise CapacitanceError(f"{len(heads)} contact heads of Riso around {end}")
        parts.append(Part(label, side, "VSS", head_ff(tables, heads[0])))
    return parts


# the whole PAD capacitance

BIASES = ("vss", "half", "vdd")


@dataclass(frozen=True)
class Junctions:
    """The diodes' areas and perimeters, um2 and um: the primaries on PAD and the secondaries on CORE."""
    dp: tuple
    dn: tuple
    dp2: tuple
    dn2: tuple


def drawn_junctions(pad_cell):
    found = {}
    for key in ("dp", "dn", "dp2", "dn2"):
        block = pad_cell.diodes[key]
        found[key] = (block.strips * block.length_nm * block.width_nm / 1e6,
                      block.strips * 2 * (block.length_nm + block.width_nm) / 1e3)
    return Junctions(**found)


def bias_volts(vdd=pad_sizing.PAD_CORNER["vdd"]):
    """PAD's bias at each of the padcap bench's points, V."""
    return dict(zip(BIASES, (0.0, vdd / 2, vdd)))


def junction_at(kind, shape, pad_v, vdd=pad_sizing.PAD_CORNER["vdd"], temp_c=pad_sizing.PAD_CORNER["temp_c"]):
    """A diode's junction on PAD or CORE at a bias, fF: p+ to VDD is reversed by VDD less the bias, n+ to VSS by it."""
    reverse = vdd - pad_v if kind == "p" else pad_v
    return pad_sizing.junction_ff(kind, *shape, reverse, temp_c)


def secondaries_ff(junctions, pad_v, vdd=pad_sizing.PAD_CORNER["vdd"], temp_c=pad_sizing.PAD_CORNER["temp_c"]):
    return junction_at("p", junctions.dp2, pad_v, vdd, temp_c) + junction_at("n", junctions.dn2, pad_v, vdd, temp_c)


def capacitance_ff(parts, junctions, vdd=pad_sizing.PAD_CORNER["vdd"],
                   temp_c=pad_sizing.PAD_CORNER["temp_c"], riso_ohms=None):
    """PAD capacitance at each PAD bias (VSS, VDD/2, VDD), fF, and the parts' sums at the worst.

    The primaries' junctions and every PAD part add directly, and the
    secondaries' junctions and every CORE part through Riso at its high
    corner.
    """
    riso = pad_sizing.riso_ohms("high") if riso_ohms is None else riso_ohms
    if not parts:
        raise CapacitanceError("no part of the PAD capacitance")
    for part in parts:
        if part.side not in ("PAD", "CORE") or not (math.isfinite(part.ff) and part.ff >= 0):
            raise CapacitanceError(f"the part {part} is not a capacitance on PAD or CORE")
    pad = sum(part.ff for part in parts if part.side == "PAD")
    core = sum(part.ff for part in parts if part.side == "CORE")
    found = {}
    for bias, pad_v in bias_volts(vdd).items():
        primaries = (junction_at("p", junctions.dp, pad_v, vdd, temp_c)
                     + junction_at("n", junctions.dn, pad_v, vdd, temp_c))
        secondaries = secondaries_ff(junctions, pad_v, vdd, temp_c)
        found[bias] = primaries + pad + pad_sizing.through(secondaries + core, riso)
    for bias, value in found.items():
        if not math.isfinite(value):
            raise CapacitanceError(f"a PAD capacitance of {value} fF with PAD at {bias}")
    return found


def core_load_ff(parts, junctions):
    """CORE's own capacitance as the bandwidth bench loads it, fF, with both secondaries at zero bias, their largest."""
    return (pad_sizing.junction_ff("p", *junctions.dp2, 0.0) + pad_sizing.junction_ff("n", *junctions.dn2, 0.0)
            + sum(part.ff for part in parts if part.side == "CORE"))


def bandwidth_mhz(parts, junctions):
    """-3 dB point of the bandwidth bench at each of Riso's corners, MHz."""
    core = core_load_ff(parts, junctions)
    return {corner: pad_sizing.bandwidth_mhz(pad_sizing.riso_ohms(corner), core)
            for corner in ("low", "nom", "high")}


def report(pad_cell=None, slot=None):
    """The parts and totals of gp_ain and of the slot, as name = value lines."""
    from .cells import ain, ain_top

    pad_cell = pad_cell or ain.pad_cell()
    slot = slot or ain_top.slot(pad_cell)
    junctions = drawn_junctions(pad_cell)
    lines = []
    for cell, parts in (("gp_ain", drawn_parts(pad_cell)), ("gp_ain_top", drawn_parts(pad_cell, slot))):
        for part in parts:
            lines.append(f"pad_cap_part_ff[{cell}][{part.side}][{part.name}][{part.net}] = {part.ff:.2f}")
        for bias, value in capacitance_ff(parts, junctions).items():
            lines.append(f"pad_cap_ff[{cell}][{bias}] = {value:.1f}")
        lines.append(f"bandwidth_mhz_high_riso[{cell}] = {bandwidth_mhz(parts, junctions)['high']:.1f}")
    return "\n".join(lines) + "\n"


# against Magic's extraction

RAILS = ("VDD", "VSS")
# the extracted slot's PAD capacitance at most this much over the hand figure
# and at most this much under it
OVER_HAND = 0.05
UNDER_HAND = 0.20


NAMED = ("PAD", "CORE", "VDD", "VSS")


def node_net(node, named=NAMED):
    """The net of an extracted node, by the name that Magic and the reduction give it."""
    base = node.split("__")[0]
    if base in named:
        return base
    if base in ("VSUBS", "0"):
        return "VSS"
    return FLOATING


def lumped_ff(text, named=NAMED):
    """Magic's lumped capacitances of an extracted netlist, fF by pair of nets (sorted)."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        words = line.split()
        try:
            if len(words) < 4:
                raise ValueError
            value = float(words[3].rstrip("fF")) * (1 if words[3].lower().endswith("f") else 1e15)
        except ValueError:
            raise CapacitanceError(f"unparsed capacitor on line {number}: {line}") from None
        if not (math.isfinite(value) and value >= 0):
            raise CapacitanceError(f"a capacitance of {value} fF on line {number}")
        pair = tuple(sorted((node_net(words[1], named), node_net(words[2], named))))
        found[pair] = found.get(pair, 0.0) + value
    if not found:
        raise CapacitanceError("no capacitor in the extracted netlist")
    return found


def by_pair(parts):
    """The parts' sums by the pair of nets they join, as lumped_ff gives them."""
    found = {}
    for part in parts:
        pair = tuple(sorted((part.side, part.net)))
        found[pair] = found.get(pair, 0.0) + part.ff
    return found


def checked_total(hand_ff, extracted_ff):
    """The extracted PAD capacitance, if it lies at most OVER_HAND over the hand figure and UNDER_HAND under it."""
    for name, value in (("hand", hand_ff), ("extracted", extracted_ff)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CapacitanceError(f"a {name} PAD capacitance of {value!r} fF")
    if extracted_ff > hand_ff * (1 + OVER_HAND):
        raise CapacitanceError(f"the extracted PAD capacitance {extracted_ff:.1f} fF is "
                               f"{extracted_ff / hand_ff - 1:+.1%} over the hand figure {hand_ff:.1f} fF")
    if extracted_ff < hand_ff * (1 - UNDER_HAND):
        raise CapacitanceError(f"the extracted PAD capacitance {extracted_ff:.1f} fF is "
                               f"{extracted_ff / hand_ff - 1:+.1%} under the hand figure {hand_ff:.1f} fF")
    return extracted_ff


# the parts of a planned floorplan

# CORE's run at the narrowest met2 that carries Riso's rated current
CORE_RUN_LAYER = tech.MET2
STACKED = (tech.MET2, tech.MET3)


def core_run_width_nm():
    needed_um = pad_sizing.riso_rating_a() / clamp_sizing.metal_capacity_a_per_um(CORE_RUN_LAYER)
    width = math.ceil(needed_um * 1000 / tech.GRID) * tech.GRID
    return max(width, tech.RULES["m2.1"])


def core_run_af_per_um(tables, width_nm=None):
    """CORE's run per um of length over the substrate: its area and both edges' fringe, aF."""
    width_nm = width_nm or core_run_width_nm()
    plane = PLANES[CORE_RUN_LAYER]
    return width_nm / 1000 * tables.area[plane] + 2 * tables.fringe[plane]


@dataclass(frozen=True)
class PlannedBlock:
    """What the parts of a planned diode block read.

    The diodes lie under the bond pad, a via stack from the plate lands on
    every strip, and the tap fingers carry stacked met1 to met3 straps. So
    each strip faces its taps on li and met1 at the section's gaps and on
    met2 and met3 at `stack_gap_um`, its met4 lies over part of the straps
    (`met4_over_strap_um2`, with `strap_edge_um` of strap edges under it),
    and the plate lies over the rest of the straps (`plate_over_strap_um2`,
    with `plate_strap_edge_um` of their edges) and over the block's met4
    (`met4_um2`, PAD's own).
    """
    name: str
    net: str
    edge_um: float
    section: Section
    stack_gap_um: float
    met4_over_strap_um2: float
    strap_edge_um: float
    plate_over_strap_um2: float
    plate_strap_edge_um: float
    met4_um2: float


def plate_ff(tables):
    """The bond pad's met5 over the substrate with nothing beneath it: its area and its edge's fringe, fF."""
    plate_um = (bond_pad.OPENING_NM + 2 * bond_pad.ENCLOSURE_NM) / 1000
    plane = PLANES[tech.MET5]
    return (plate_um ** 2 * tables.area[plane] + 4 * plate_um * tables.fringe[plane]) / 1000


def planned_parts(blocks, core_run_um, cell_parts, tables=None):
    """The PAD capacitance parts of a planned floorplan.

    The secondaries, Riso's heads and CORE's wiring inside the pad cell are
    kept as they are drawn today (`cell_parts`, drawn_parts of gp_ain), and
    CORE's run is charged per um at the narrowest met2 for Riso's rating.
    """
    tables = tables or read_tables()
    plate_um2 = ((bond_pad.OPENING_NM + 2 * bond_pad.ENCLOSURE_NM) / 1000) ** 2
    parts = []
    covered = 0.0
    for block in blocks:
        # the stack stands on its strip's wider met1, which takes its fringe
        per_um = finger_af_per_um(tables, block.section)
        for layer in STACKED:
            per_um += tables.side(layer, block.stack_gap_um)
        parts.append(Part(f"{block.name}'s fingers", "PAD", block.net, per_um * block.edge_um / 1000))
        over = (block.met4_over_strap_um2 * tables.over(tech.MET4, tech.MET3)
                + block.strap_edge_um * tables.side_overlap[(PLANES[tech.MET3], PLANES[tech.MET4])])
        parts.append(Part(f"{block.name}'s met4 over its tap straps", "PAD", block.net, over / 1000))
        plate_over = (block.plate_over_strap_um2 * tables.over(tech.MET5, tech.MET3)
                      + block.plate_strap_edge_um * tables.side_overlap[(PLANES[tech.MET3], PLANES[tech.MET5])])
        parts.append(Part(f"bond pad over {block.name}'s tap straps", "PAD", block.net, plate_over / 1000))
        covered += block.met4_um2 + block.plate_over_strap_um2
    if covered > plate_um2:
        raise CapacitanceError(f"the blocks take {covered:.0f} um2 under a plate of {plate_um2:.0f} um2")
    parts.append(Part("bond pad", "PAD", "VSS",
                      plate_ff(tables) - covered * tables.area[PLANES[tech.MET5]] / 1000))
    kept = [part for part in cell_parts if part.side == "CORE" and part.name != "CORE's run"]
    kept += [part for part in cell_parts if part.name == "Riso's PAD head"]
    if not kept:
        raise CapacitanceError("no drawn CORE part to keep")
    parts += kept
    parts.append(Part("CORE's run", "CORE", "VSS", core_run_af_per_um(tables) * core_run_um / 1000))
    return parts


def planned_junctions(dp, dn, pad_cell):
    """The junctions of planned primaries (diode_strip geometries) with today's secondaries."""
    drawn = drawn_junctions(pad_cell)
    return Junctions((dp.area_um2, dp.perimeter_um), (dn.area_um2, dn.perimeter_um), drawn.dp2, drawn.dn2)
