"""The clamp transistor cell gp_clamp_fet."""

from .. import sizing, tech
from ..magic import Layout, Rect
from ..primitives import clamp_nmos, guard_ring

R = tech.RULES

TRUNK_NM = 4000
TRUNK_SPACE_NM = R["m2.3b"]


def clamp_fet(size=None, name="gp_clamp_fet"):
    """Clamp array in its VSS ring, with met2 trunks beside it for VSS (left) and VDD (right)."""
    size = size or sizing.clamp()
    array = clamp_nmos.draw(size.finger_w_nm, size.finger_l_nm, size.fingers_per_row, size.rows,
                            name=name)
    layout = array.layout
    ring = guard_ring.ptap_ring(layout, array.bbox)

    # source buses reach the ring's met1 on both sides
    for bus in array.source_buses:
        layout.paint(tech.MET1, Rect(ring.outer.x0, bus.y0, ring.outer.x1, bus.y1))

    # met2 trunks over the ring's left and right sides
    vss = Rect(ring.outer.x0 - TRUNK_NM, ring.outer.y0, ring.outer.x0, ring.outer.y1)
    vdd = Rect(ring.outer.x1, ring.outer.y0, ring.outer.x1 + TRUNK_NM, ring.outer.y1)
    layout.paint(tech.MET2, vss)
    layout.paint(tech.MET2, vdd)
    for bus in array.source_buses:
        layout.paint(tech.MET2, Rect(vss.x1 - 5, bus.y0, vdd.x0 - TRUNK_SPACE_NM, bus.y1))
    for bus in array.drain_buses:
        layout.paint(tech.MET2, Rect(vss.x1 + TRUNK_SPACE_NM, bus.y0, vdd.x0 + 5, bus.y1))

    layout.port("VDD", tech.MET2, vdd, use="power")
    layout.port("GATE", tech.MET2, array.gate_pad)
    layout.port("VSS", tech.MET2, vss, use="ground")
    return layout, array, ring
