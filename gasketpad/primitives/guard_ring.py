"""Closed p+ tap ring, contacted along its whole length and strapped on met1."""

from dataclasses import dataclass

import klayout.db as db

from .. import tech
from ..magic import Layout, Rect

R = tech.RULES

RING_NM = 2 * R["licon.7"] + R["licon.1"]
CLEARANCE_NM = 300


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Ring:
    outer: Rect
    inner: Rect

    def sides(self, inset=0):
        """Bottom, top, left and right bands of the ring, inset from both of its edges."""
        o, i = self.outer.grown(-inset), self.inner.grown(inset)
        return [Rect(o.x0, o.y0, o.x1, i.y0), Rect(o.x0, i.y1, o.x1, o.y1),
                Rect(o.x0, i.y0, i.x0, i.y1), Rect(i.x1, i.y0, o.x1, i.y1)]


def ptap_ring(layout: Layout, around: Rect, clearance=CLEARANCE_NM, width=RING_NM):
    """Paint a p+ ring whose inner edge lies `clearance` outside `around`."""
    if width < RING_NM:
        raise RingError(f"ring width {width} nm leaves no room for its contacts")
    inner = around.grown(clearance)
    ring = Ring(inner.grown(width), inner)
    for band in ring.sides():
        layout.paint(tech.PTAP, band)
        layout.paint(tech.LI, band)
        layout.paint(tech.MET1, band)
    # contacts run round the ring in one loop, inset from both edges
    for band in ring.sides(R["licon.7"]):
        layout.paint(tech.PTAP_CONTACT, band)
        layout.paint(tech.MCON, band)
    return ring


def region(rects):
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def closed_around(rects, inside: Rect):
    """True when the rects merge into one loop whose hole holds `inside`."""
    merged = region(rects)
    polygons = list(merged.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        return False
    hole = db.Region(db.Polygon(list(polygons[0].each_point_hole(0))))
    target = db.Region(db.Box(inside.x0, inside.y0, inside.x1, inside.y1))
    return (target - hole).is_empty()
