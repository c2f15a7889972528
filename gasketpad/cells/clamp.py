"""The clamp transistor cell gp_clamp_fet: the array in its ring, with VDD, GATE and VSS wiring."""

from .. import sizing, tech
from ..magic import Rect
from ..primitives import clamp_nmos, guard_ring

TRUNK_NM = 6000
RING_VIA_INSET_NM = 75
VIA_INSET_NM = clamp_nmos.VIA_INSET_NM
VIA_BLOCK_NM = clamp_nmos.VIA_BLOCK_NM
VIA_GAP_NM = clamp_nmos.VIA_GAP_NM


def via2_stack(layout, rect):
    """met2 and met3 over `rect`, joined by a via2 array."""
    layout.paint(tech.MET2, rect)
    layout.paint(tech.MET3, rect)
    layout.via_blocks(tech.VIA2, rect.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)


def clamp_fet(size=None, name="gp_clamp_fet"):
    size = size or sizing.clamp()
    array = clamp_nmos.draw(size.finger_w_nm, size.finger_l_nm, size.fingers_per_row, size.rows,
                            name=name)
    layout = array.layout
    ring = guard_ring.ptap_ring(layout, array.bbox)
    bottom, _, left, right = ring.sides()

    # VSS trunks, rail and ring ties
    extra = TRUNK_NM - guard_ring.RING_NM
    vss_left = Rect(left.x1 - TRUNK_NM, ring.outer.y0 - extra, left.x1, ring.outer.y1)
    vss_right = Rect(right.x0, ring.outer.y0 - extra, right.x0 + TRUNK_NM, ring.outer.y1)
    rail = Rect(vss_left.x0, vss_left.y0, vss_right.x1, array.source_sheets[0].y0)
    for piece in (vss_left, vss_right, rail):
        via2_stack(layout, piece)
    for band in (left, right, bottom):
        layout.via_blocks(tech.VIA1, band.grown(-RING_VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    for sheet in array.source_sheets:
        layout.paint(tech.MET2, Rect(vss_left.x1, sheet.y0, vss_right.x0, sheet.y1))

    # VDD plate onto the drain buses
    for bus in array.drain_buses:
        layout.via_blocks(tech.VIA2, bus.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    vdd = Rect(vss_left.x1 + tech.RULES["m3.3d"], array.drain_buses[0].y0,
               vss_right.x0 - tech.RULES["m3.3d"], array.drain_buses[-1].y1)
    layout.paint(tech.MET3, vdd)

    layout.port("VDD", tech.MET3, vdd, use="power")
    layout.port("GATE", tech.MET2, array.gate_pad)
    layout.port("VSS", tech.MET3, rail, use="ground")
    return layout, array, ring
