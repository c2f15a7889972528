"""MIM capacitor plates on one met3 bottom plate, their tops joined on met4, with stacked plates above."""

from dataclasses import dataclass, field

import klayout.db as db

from .. import tech
from ..magic import LayoutError, Rect

RULES = tech.RULES

CONTACT_INSET_NM = RULES["capm.4"] - RULES["via3.4"]
TOP_INSET_NM = CONTACT_INSET_NM - (RULES["m4.3"] - RULES["via3.4"])
# Straps are wide metal themselves, because Magic takes a narrower strap
# that crosses a gap of 0.8 to 1.2 um between two wide tops as a met4.5a error.
STRAP_MIN_NM = tech.WIDE_METAL + tech.GRID
VIA_BLOCK_NM = 1000
VIA_GAP_NM = 300

# Stacked plates (cap_mim_m3_2) lie on the met4 tops, with met5 above them.
# Their contacts must not cross the boundary of the capm contacts below
# (cap2m.8), so each stacked plate covers every capm contact of its plate,
# and the met4 top grows to enclose it (cap2m.3).
STACK_CONTACT_NM = RULES["via4.1"] + 2 * RULES["via4.4"]
STACK_CONTACT_GAP_NM = RULES["via4.2"] - 2 * RULES["via4.4"]
STACK_METAL5_NM = RULES["m5.3"] - RULES["via4.4"]
STACK_INSET_NM = CONTACT_INSET_NM - RULES["via3.4"]
STACK_TOP_NM = RULES["cap2m.3"] - STACK_INSET_NM
STACK_BLOCK_NM = 3200

# sw_cap_mim_ca in fF/um2 and sw_cap_mim_dw in um, from the kit's
# parameters_cap_{nom,low,high}.spice at corner_factor 1
AREA_FF_PER_UM2 = {"nom": 2.0, "low": 1.78, "high": 2.23}
WIDTH_BIAS_UM = {"nom": 0.15, "low": 0.055, "high": 0.245}
DEVICE = "sky130_fd_pr__cap_mim_m3_1"


class MimError(ValueError):
    pass


@dataclass
class MimArray:
    plates: list = field(default_factory=list)
    tops: list = field(default_factory=list)
    bbox: Rect = None
    stacked: list = field(default_factory=list)


def as_rect(plate, what):
    if isinstance(plate, Rect):
        return plate
    try:
        return Rect(*plate)
    except (LayoutError, TypeError) as problem:
        raise MimError(f"{what} {plate!r} is no box on the grid: {problem}") from None


def gap(first, second):
    """Euclidean distance between two boxes, 0 when they touch or overlap."""
    dx = max(0, first.x0 - second.x1, second.x0 - first.x1)
    dy = max(0, first.y0 - second.y1, second.y0 - first.y1)
    return (dx * dx + dy * dy) ** 0.5


def overlapping(first, second):
    return (min(first.x1, second.x1) >= max(first.x0, second.x0)
            and min(first.y1, second.y1) >= max(first.y0, second.y0))


def hull(first, second):
    return Rect(min(first.x0, second.x0), min(first.y0, second.y0),
                max(first.x1, second.x1), max(first.y1, second.y1))


def check(plates, straps):
    for plate in plates:
        if min(plate.width, plate.height) < RULES["capm.1"]:
            raise MimError(f"plate {plate} is narrower than capm.1 ({RULES['capm.1']} nm)")
    for index, first in enumerate(plates):
        for second in plates[index + 1:]:
            if overlapping(first, second):
                raise MimError(f"plates {first} and {second} touch or overlap")
            if gap(first, second) < RULES["capm.2a"]:
                raise MimError(f"plates {first} and {second} are closer than capm.2a "
                               f"({RULES['capm.2a']} nm)")
    for strap in straps:
        if min(strap.width, strap.height) < STRAP_MIN_NM:
            raise MimError(f"strap {strap} is narrower than {STRAP_MIN_NM} nm")


def joined(tops, straps):
    """True when the tops and straps form one met4 shape; corners alone do not join."""
    metal = db.Region()
    metal.min_coherence = True
    for rect in list(tops) + list(straps):
        metal.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return metal.merged().count() == 1


def groups(rects):
    """Group index of each rect, rects that touch or overlap being in one group."""
    group = list(range(len(rects)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for index, first in enumerate(rects):
        for other in range(index + 1, len(rects)):
            if overlapping(first, rects[other]):
                group[root(other)] = root(index)
    return [root(index) for index in range(len(rects))]


def bottom_plates(plates):
    """met3 under each plate, joined into one piece wherever two pieces lie closer than capm.2b.

    Both decks take separate met3 closer than capm.2b as two bottom plates
    too close together, so such a pair gets one met3 box over both, until no
    close pair is left.
    """
    bottoms = [plate.grown(RULES["capm.3"]) for plate in plates]
    while True:
        group = groups(bottoms)
        close = [(first, second) for i, first in enumerate(bottoms) for j, second in enumerate(bottoms)
                 if i < j and group[i] != group[j] and gap(first, second) < RULES["capm.2b"]]
        if not close:
            return bottoms
        bottoms.append(hull(*close[0]))


def stacked_plate(plate):
    """The cap_mim_m3_2 plate over a cap_mim_m3_1 plate."""
    return plate.grown(-STACK_INSET_NM)


def draw(layout, plates, straps=(), stacked=False):
    """Paint the plates with their met3, contacts and met4 tops, and the met4 straps between tops.

    With `stacked`, each plate also gets a cap_mim_m3_2 plate on its met4
    top, with its contacts and met5 over it; the caller ties that met5 to
    the met3 below.
    """
    plates = [as_rect(plate, "plate") for plate in plates]
    straps = [as_rect(strap, "strap") for strap in straps]
    if not plates:
        raise MimError("no plates given")
    check(plates, straps)
    if stacked:
        tops = [plate.grown(STACK_TOP_NM) for plate in plates]
    else:
        tops = [plate.grown(-TOP_INSET_NM) for plate in plates]
    if not joined(tops, straps):
        raise MimError("the straps do not join every top plate on met4")

    bottoms = bottom_plates(plates)
    for bottom in bottoms:
        layout.paint(tech.MET3, bottom)

    # capm, its contact blocks and met4
    for plate, top in zip(plates, tops):
        layout.paint(tech.MIMCAP, plate)
        layout.via_blocks(tech.MIMCAP_CONTACT, plate.grown(-CONTACT_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
        layout.paint(tech.MET4, top)
    for strap in straps:
        layout.paint(tech.MET4, strap)

    # stacked plates, their contacts and met5
    stacked_plates = []
    if stacked:
        for plate in plates:
            upper = stacked_plate(plate)
            layout.paint(tech.MIMCAP2, upper)
            inner = upper.grown(-(RULES["cap2m.4"] + STACK_METAL5_NM))
            layout.via_blocks(tech.MIMCAP2_CONTACT, inner, STACK_BLOCK_NM, STACK_CONTACT_GAP_NM)
            layout.paint(tech.MET5, upper)
            stacked_plates.append(upper)

    drawn = bottoms + tops + straps
    bbox = Rect(min(rect.x0 for rect in drawn), min(rect.y0 for rect in drawn),
                max(rect.x1 for rect in drawn), max(rect.y1 for rect in drawn))
    return MimArray(plates, tops, bbox, stacked_plates)


def plate_pf(rect, corner="nom"):
    """Capacitance of one plate in the kit's model, pF."""
    if corner not in AREA_FF_PER_UM2:
        raise MimError(f"corner {corner!r} is not one of {', '.join(AREA_FF_PER_UM2)}")
    bias = WIDTH_BIAS_UM[corner]
    return AREA_FF_PER_UM2[corner] * (rect.width / 1000 + bias) * (rect.height / 1000 + bias) / 1000


def total_pf(plates, corner="nom"):
    return sum(plate_pf(plate, corner) for plate in plates)


def keep_out_span(band):
    """Low and high edge of a keep-out band, at least capm.2a apart.

    A shorter band grows about its middle, so that the strips on either side
    can be drawn. When the growth is an odd number of grid steps, the extra
    step goes above the band.
    """
    grow = RULES["capm.2a"] - band.height
    if grow <= 0:
        return band.y0, band.y1
    low = band.y0 - grow // 2 // tech.GRID * tech.GRID
    return low, low + RULES["capm.2a"]


def fit_plates(region, keep_out, min_side_nm):
    """Strips of `region` between horizontal keep-out bands, each as wide as the region.

    A band keeps out its whole height across the region, whatever its own
    width. Strips shorter or narrower than `min_side_nm` are dropped.
    """
    if min_side_nm < RULES["capm.1"]:
        raise MimError(f"least side {min_side_nm} nm is under capm.1 ({RULES['capm.1']} nm)")
    if region.width < min_side_nm:
        return []
    spans = sorted(keep_out_span(band) for band in keep_out)
    strips = []
    floor = region.y0
    for low, high in spans + [(region.y1, region.y1)]:
        ceiling = min(low, region.y1)
        if ceiling - floor >= min_side_nm:
            strips.append(Rect(region.x0, floor, region.x1, ceiling))
        floor = max(floor, high)
    return strips
