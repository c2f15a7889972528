"""Closed p+ and n+ tap rings, contacted along their whole length and strapped on met1."""

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..magic import Layout, Rect

RULES = tech.RULES


RING_NM = 2 * RULES["licon.7"] + RULES["licon.1"]
CLEARANCE_NM = 300


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    outer: Rect
    inner: Rect

    def sides(self, inset=0):
        """Bottom, top, left and right bands of the ring, inset from both of its edges."""
        outer, inner = self.outer.grown(-inset), self.inner.grown(inset)
        return [Rect(outer.x0, outer.y0, outer.x1, inner.y0),
                Rect(outer.x0, inner.y1, outer.x1, outer.y1),
                Rect(outer.x0, inner.y0, inner.x0, inner.y1),
                Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


@dataclass(frozen=True)
class WellRing(Ring):
    well: Rect


def tap_ring(layout, around, clearance, width, tap, contact):
    if width < RING_NM:
        raise RingError(f"ring width {width} nm leaves no room for its contacts")
    inner = around.grown(clearance)
    ring = Ring(inner.grown(width), inner)
    for band in ring.sides():
        layout.paint(tap, band)
        layout.paint(tech.LI, band)
        layout.paint(tech.MET1, band)
    # contacts round the whole ring
    for band in ring.sides(RULES["licon.7"]):
        layout.paint(contact, band)
        layout.paint(tech.MCON, band)
    return ring


def ptap_ring(layout: Layout, around: Rect, clearance=CLEARANCE_NM, width=RING_NM):
    """Paint a p+ ring whose inner edge lies `clearance` outside `around`."""
    return tap_ring(layout, around, clearance, width, tech.PTAP, tech.PTAP_CONTACT)


def ntap_ring(layout: Layout, around: Rect, clearance=CLEARANCE_NM, width=RING_NM):
    """Paint an n+ ring `clearance` outside `around`, in one n-well over both.

    The clearance is held to the least diffusion spacing, so p+ diffusion
    anywhere inside `around` clears the ring.
    """
    if clearance < RULES["difftap.3"]:
        raise RingError(f"ring clearance {clearance} nm is under the kit's "
                        f"{RULES['difftap.3']} nm diffusion spacing")
    ring = tap_ring(layout, around, clearance, width, tech.NTAP, tech.NTAP_CONTACT)
    well = layout.paint(tech.NWELL, ring.outer.grown(RULES["difftap.10"]))
    return WellRing(ring.outer, ring.inner, well)


def region(rects):
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def closed_around(rects, inside: Rect):
    """True when some of the rects form one closed loop around `inside`.

    Shapes inside the box are cut away first, so taps within the ring, or
    joined to it from inside, neither open nor split its hole. Other shapes on
    the layer are separate polygons and do not matter.
    """
    box = db.Region(db.Box(inside.x0, inside.y0, inside.x1, inside.y1))
    around = region(rects) - box
    for polygon in around.each():
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (box - opening).is_empty():
                return True
    return False
