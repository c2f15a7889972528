"""Bond pad on met5 with its passivation opening, joined to a met4 strip along its lower edge."""

from dataclasses import dataclass

from .. import tech
from ..magic import Layout, LayoutError, Rect, check_coordinate

RULES = tech.RULES

# The kit sets neither a least bond pad opening nor a met5 enclosure of the
# opening. Both are taken from the kit's own pad cells, which open 60 um by
# 70 um with met5 2.7 um around the opening.
OPENING_NM = 60000
LEAST_OPENING_NM = 60000
ENCLOSURE_NM = 2700

# Magic refuses a via4 contact area under 1.18 um and writes one cut in a
# block of that size, so blocks of 1.18 um with 0.42 um gaps keep the kit's
# cut pitch of 1.6 um.
VIA_BLOCK_NM = RULES["via4.1"] + 2 * RULES["via4.4"]
VIA_GAP_NM = RULES["via4.2"] - 2 * RULES["via4.4"]
VIA_INSET_NM = RULES["m5.3"] - RULES["via4.4"]

# defaultareacap in aF/um2 and defaultperimeter in aF/um of allm5 over the
# substrate, from the ngspice() extract style of sky130A.tech
AREA_AF_PER_UM2 = 6.32
FRINGE_AF_PER_UM = 38.85


class PadError(ValueError):
    pass


@dataclass
class BondPad:
    opening: Rect
    metal5: Rect
    metal4: Rect
    bbox: Rect


def check(x, y, opening_nm):
    for value, what in ((x, "x of the pad"), (y, "y of the pad"), (opening_nm, "opening")):
        try:
            check_coordinate(value, what)
        except LayoutError as problem:
            raise PadError(str(problem)) from None
    if opening_nm < LEAST_OPENING_NM:
        raise PadError(f"opening {opening_nm} nm is under the least pad opening of {LEAST_OPENING_NM} nm")


def draw(layout: Layout, x, y, opening_nm=OPENING_NM):
    """Paint a square pad with the lower left corner of its met5 at (x, y).

    The met4 strip and its via4 blocks lie under the met5 border below the
    opening. No via sits under the bond, and met5 alone faces the substrate
    under the opening, which keeps the pad's capacitance low.
    """
    check(x, y, opening_nm)
    side = opening_nm + 2 * ENCLOSURE_NM
    metal5 = Rect(x, y, x + side, y + side)
    opening = metal5.grown(-ENCLOSURE_NM)
    metal4 = Rect(x, y, x + side, y + ENCLOSURE_NM)

    layout.paint(tech.MET5, metal5)
    layout.paint(tech.GLASS, opening)
    layout.paint(tech.MET4, metal4)
    layout.via_blocks(tech.VIA4, metal4.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    return BondPad(opening, metal5, metal4, metal5)


def metal5_substrate_ff(pad):
    """Capacitance of the pad's met5 to the substrate in fF, by its area and perimeter."""
    if not isinstance(pad, BondPad):
        raise PadError(f"{pad!r} is not a bond pad")
    metal = pad.metal5
    area_um2 = metal.width * metal.height / 1e6
    perimeter_um = 2 * (metal.width + metal.height) / 1000
    return (AREA_AF_PER_UM2 * area_um2 + FRINGE_AF_PER_UM * perimeter_um) / 1000
