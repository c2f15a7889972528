"""The clamp transistor cell gp_clamp_fet."""

from .. import sizing, tech
from ..magic import Rect
from ..primitives import clamp_nmos, guard_ring

R = tech.RULES

TRUNK_NM = 4000
TRUNK_SPACE_NM = R["m2.3b"]
RING_VIA_INSET_NM = 75


def clamp_fet(size=None, name="gp_clamp_fet"):
    """Clamp array in its VSS ring, with met2 trunks for VSS (left) and VDD (right)."""
    size = size or sizing.clamp()
    array = clamp_nmos.draw(size.finger_w_nm, size.finger_l_nm, size.fingers_per_row, size.rows,
                            name=name)
    layout = array.layout
    ring = guard_ring.ptap_ring(layout, array.bbox)

    # met2 trunks: VSS over the ring's left side, tied to it by via1; VDD beside the right side
    _, _, left_band, _ = ring.sides()
    vss = Rect(left_band.x1 - TRUNK_NM, ring.outer.y0, left_band.x1, ring.outer.y1)
    vdd = Rect(ring.outer.x1, ring.outer.y0, ring.outer.x1 + TRUNK_NM, ring.outer.y1)
    layout.paint(tech.VIA1, left_band.grown(-RING_VIA_INSET_NM))
    layout.paint(tech.MET2, vss)
    layout.paint(tech.MET2, vdd)
    for bus in array.source_buses:
        layout.paint(tech.MET2, Rect(vss.x1, bus.y0, vdd.x0 - TRUNK_SPACE_NM, bus.y1))
    for bus in array.drain_buses:
        layout.paint(tech.MET2, Rect(vss.x1 + TRUNK_SPACE_NM, bus.y0, vdd.x0, bus.y1))

    layout.port("VDD", tech.MET2, vdd, use="power")
    layout.port("GATE", tech.MET2, array.gate_pad)
    layout.port("VSS", tech.MET2, vss, use="ground")
    return layout, array, ring
