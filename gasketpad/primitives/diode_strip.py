"""Diode strips between tap fingers of the opposite type."""

from dataclasses import dataclass

from .. import tech
from ..magic import Layout, Rect

RULES = tech.RULES



MIN_WIDTH_NM = RULES["licon.1"] + 2 * RULES["licon.5a"]
MIN_LENGTH_NM = RULES["licon.1"] + 2 * RULES["licon.5c"]
TAP_NM = RULES["licon.1"] + 2 * RULES["licon.7"]
SPACING_NM = RULES["difftap.3"]
END_INSET_NM = RULES["licon.5c"]
# buses tall enough for three rows of via1 to the met2 above them
BUS_NM = 1500
# A finger's met1 ends m1.5 past its contact row, and the bus of the other
# comb lies m1.2 beyond that.
BUS_GAP_NM = RULES["m1.5"] - END_INSET_NM + RULES["m1.2"]
# The outer fingers are taps, and the buses keep the strips' ends well
# inside the block, so the well reaches beyond the sides by the tap's
# enclosure only.
WELL_NM = RULES["difftap.10"]


@dataclass(frozen=True)
class Kind:
    diode: str
    diode_contact: str
    tap: str
    tap_contact: str
    device: str


KINDS = {
    "p": Kind(tech.PDIODE, tech.PDIODE_CONTACT, tech.NTAP, tech.NTAP_CONTACT,
              "sky130_fd_pr__diode_pd2nw_05v5"),
    "n": Kind(tech.NDIODE, tech.NDIODE_CONTACT, tech.PTAP, tech.PTAP_CONTACT,
              "sky130_fd_pr__diode_pw2nd_05v5"),
}


class DiodeError(ValueError):
    pass


@dataclass
class DiodeStrip:
    kind: str
    strips: int
    length_nm: int
    width_nm: int
    strip_rects: list
    tap_rects: list
    strip_bus: Rect
    tap_bus: Rect
    bbox: Rect
    well: Rect = None


@dataclass(frozen=True)
class Geometry:
    area_um2: float
    perimeter_um: float
    tap_facing_edge_um: float
    strip_contacts: int
    tap_contacts: int
    width_nm: int
    height_nm: int


def check(kind, strips, length_nm, width_nm):
    if kind not in KINDS:
        raise DiodeError(f"diode kind {kind!r} is not one of {sorted(KINDS)}")
    if isinstance(strips, bool) or not isinstance(strips, int) or strips < 1:
        raise DiodeError(f"strip count {strips!r} is not a whole number of at least 1")
    for value, least, what in ((length_nm, MIN_LENGTH_NM, "length"), (width_nm, MIN_WIDTH_NM, "width")):
        if isinstance(value, bool) or not isinstance(value, int):
            raise DiodeError(f"strip {what} {value!r} is not an integer nm value")
        if value % tech.GRID:
            raise DiodeError(f"strip {what} {value} nm is off the {tech.GRID} nm grid")
        if value < least:
            raise DiodeError(f"strip {what} {value} nm is under the kit's {least} nm")


def kit_device(kind):
    if kind not in KINDS:
        raise DiodeError(f"diode kind {kind!r} is not one of {sorted(KINDS)}")
    return KINDS[kind].device


def strip_contact_inset(width_nm):
    """Inset of a strip's contact area from its sides: licon.5a, or centred on one column."""
    columns = tech.cut_count(width_nm - 2 * RULES["licon.5a"], tech.PDIODE_CONTACT)
    if columns > 1:
        return RULES["licon.5a"]
    return (width_nm - RULES["licon.1"]) // 2 // tech.GRID * tech.GRID


def tap_contact_inset(tap_nm):
    """Inset of a tap's contact area from its sides: licon.7, or centred on one column."""
    columns = tech.cut_count(tap_nm - 2 * RULES["licon.7"], tech.PTAP_CONTACT)
    if columns > 1:
        return RULES["licon.7"]
    return (tap_nm - RULES["licon.1"]) // 2 // tech.GRID * tech.GRID


def geometry(kind, strips, length_nm, width_nm, tap_nm=TAP_NM):
    """Figures of the block that draw() paints, from its arithmetic alone."""
    check(kind, strips, length_nm, width_nm)
    if isinstance(tap_nm, bool) or not isinstance(tap_nm, int) or tap_nm % tech.GRID or tap_nm < TAP_NM:
        raise DiodeError(f"tap width {tap_nm!r} is not a grid value of at least {TAP_NM} nm")
    columns = tech.cut_count(width_nm - 2 * strip_contact_inset(width_nm), KINDS[kind].diode_contact)
    contacts = columns * tech.cut_count(length_nm - 2 * END_INSET_NM, KINDS[kind].diode_contact)
    tap_columns = tech.cut_count(tap_nm - 2 * tap_contact_inset(tap_nm), KINDS[kind].tap_contact)
    tap_contacts = tap_columns * tech.cut_count(length_nm - 2 * END_INSET_NM, KINDS[kind].tap_contact)
    return Geometry(area_um2=strips * length_nm * width_nm / 1e6,
                    perimeter_um=strips * 2 * (length_nm + width_nm) / 1e3,
                    tap_facing_edge_um=strips * 2 * length_nm / 1e3,
                    strip_contacts=strips * contacts,
                    tap_contacts=(strips + 1) * tap_contacts,
                    width_nm=(strips + 1) * tap_nm + strips * (width_nm + 2 * SPACING_NM),
                    height_nm=length_nm + 2 * (BUS_GAP_NM + BUS_NM))


def draw(layout: Layout, x, y, kind, strips, length_nm, width_nm, well=True, tap_nm=TAP_NM):
    """Paint the block with its lower left corner at (x, y).

    For kind p with `well`, the n-well spans the block's height and reaches
    WELL_NM beyond its left and right edges.
    """
    shape = geometry(kind, strips, length_nm, width_nm, tap_nm)
    layers = KINDS[kind]
    bottom = y + BUS_NM + BUS_GAP_NM
    top = bottom + length_nm
    bbox = Rect(x, y, x + shape.width_nm, y + shape.height_nm)
    tap_bus = layout.paint(tech.MET1, Rect(bbox.x0, bbox.y0, bbox.x1, bbox.y0 + BUS_NM))
    strip_bus = layout.paint(tech.MET1, Rect(bbox.x0, bbox.y1 - BUS_NM, bbox.x1, bbox.y1))

    def finger(x0, width, diffusion, contact, inset, to_top):
        rect = layout.paint(diffusion, Rect(x0, bottom, x0 + width, top))
        cut = Rect(x0 + inset, bottom + END_INSET_NM, x0 + width - inset, top - END_INSET_NM)
        layout.paint(contact, cut)
        layout.paint(tech.LI, Rect(cut.x0, cut.y0 - RULES["li.5"], cut.x1, cut.y1 + RULES["li.5"]))
        layout.paint(tech.MCON, cut)
        metal = Rect(cut.x0 - RULES["m1.4"], cut.y0 - RULES["m1.5"], cut.x1 + RULES["m1.4"],
                     cut.y1 + RULES["m1.5"])
        if to_top:
            layout.paint(tech.MET1, Rect(metal.x0, metal.y0, metal.x1, strip_bus.y0))
        else:
            layout.paint(tech.MET1, Rect(metal.x0, tap_bus.y1, metal.x1, metal.y1))
        return rect

    # fingers from left to right
    strip_inset = strip_contact_inset(width_nm)
    pitch = tap_nm + width_nm + 2 * SPACING_NM
    tap_rects, strip_rects = [], []
    for index in range(strips + 1):
        x0 = x + index * pitch
        tap_rects.append(finger(x0, tap_nm, layers.tap, layers.tap_contact, tap_contact_inset(tap_nm),
                                False))
        if index < strips:
            strip_rects.append(finger(x0 + tap_nm + SPACING_NM, width_nm, layers.diode,
                                      layers.diode_contact, strip_inset, True))

    well_rect = None
    if kind == "p" and well:
        well_rect = layout.paint(tech.NWELL, Rect(bbox.x0 - WELL_NM, bbox.y0, bbox.x1 + WELL_NM, bbox.y1))
    return DiodeStrip(kind, strips, length_nm, width_nm, strip_rects, tap_rects, strip_bus, tap_bus,
                      bbox, well_rect)
