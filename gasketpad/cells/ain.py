"""The analog input pad cell gp_ain: bond pad, primary and secondary diodes in their rings, and Riso."""

from dataclasses import dataclass

from .. import clamp_sizing, pad_sizing, tech
from ..magic import Layout, LayoutError, Rect, block_spans
from ..primitives import bond_pad, diode_strip, guard_ring, poly_resistor

RULES = tech.RULES

SLOT_EDGE_NM = 700
GAP_NM = 2000
RAIL_NM = 6000
LANDING_NM = 4000
CORE_BUS_NM = 1500
STRAP_NM = 1000
TIE_NM = 2000
VIA_INSET_NM = 85
VIA_BLOCK_NM = 1000
VIA_GAP_NM = 300
# p+ ring to a neighbouring n-well (difftap.11) with room to spare
WELL_TO_RING_NM = 1000
# Riso's segment limit: longer than any Riso drawn here, so it is one segment
RISO_SEGMENT_MAX_NM = 20000


@dataclass
class PadCell:
    layout: Layout
    diodes: dict
    resistor: object
    pad: object
    landing: Rect
    vdd_straps: list
    vss_strap: Rect
    rings: dict


def stack(layout, rect, low, high):
    """Metal from layer `low` up to layer `high` over `rect`, joined by via blocks."""
    metals = [tech.MET1, tech.MET2, tech.MET3, tech.MET4]
    vias = [tech.VIA1, tech.VIA2, tech.VIA3]
    first, last = metals.index(low), metals.index(high)
    for metal in metals[first:last + 1]:
        layout.paint(metal, rect)
    for via in vias[first:last]:
        layout.via_blocks(via, rect.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)


def ringed(layout, x, y, kind, strips, length_nm, width_nm, tap_nm):
    """A diode block in its ring, with the lower left of the ring's outer edge at (x, y)."""
    margin = guard_ring.CLEARANCE_NM + guard_ring.RING_NM
    if kind == "p":
        margin += RULES["difftap.10"]
    block = diode_strip.draw(layout, x + margin, y + margin, kind, strips, length_nm, width_nm,
                             well=False, tap_nm=tap_nm)
    ring = (guard_ring.ntap_ring if kind == "p" else guard_ring.ptap_ring)(layout, block.bbox)
    bottom = ring.sides()[0]
    # tap comb onto the ring's bottom side
    layout.paint(tech.MET1, Rect(block.tap_bus.x0, bottom.y0, block.tap_bus.x1, block.tap_bus.y1))
    outer = ring.well if kind == "p" else ring.outer
    return block, ring, outer


def pad_cell(pad_size=None, name="gp_ain"):
    """gp_ain, laid out from the sizes of pad_sizing.pad()."""
    pad_size = pad_size or pad_sizing.pad()
    layout = Layout(name)
    slot_right = clamp_sizing.SLOT_WIDTH_NM - SLOT_EDGE_NM
    left = SLOT_EDGE_NM + GAP_NM

    # secondaries at the core edge, under Riso's corner of the slot
    y = SLOT_EDGE_NM + CORE_BUS_NM + GAP_NM
    secondary = diode_strip.geometry("p", 1, pad_sizing.SECONDARY_LENGTH_NM, pad_sizing.DIODE_STRIP_NM)
    ring_nm = 2 * (guard_ring.CLEARANCE_NM + guard_ring.RING_NM)
    dp2_x = (slot_right - GAP_NM - 2 * (secondary.width_nm + ring_nm) - 2 * RULES["difftap.10"]
             - WELL_TO_RING_NM)
    dp2, dp2_ring, dp2_outer = ringed(layout, dp2_x, y, "p", 1, pad_sizing.SECONDARY_LENGTH_NM,
                                      pad_sizing.DIODE_STRIP_NM, diode_strip.TAP_NM)
    dn2, dn2_ring, dn2_outer = ringed(layout, dp2_outer.x1 + WELL_TO_RING_NM, y, "n", 1,
                                      pad_sizing.SECONDARY_LENGTH_NM, pad_sizing.DIODE_STRIP_NM,
                                      diode_strip.TAP_NM)
    region_top = max(dp2_outer.y1, dn2_outer.y1)

    # rails: VSS below VDD, both on met3 across the slot
    rails_y = region_top + 2 * GAP_NM + CORE_BUS_NM
    vss = Rect(SLOT_EDGE_NM, rails_y, slot_right, rails_y + RAIL_NM)
    vdd = Rect(SLOT_EDGE_NM, vss.y1 + GAP_NM, slot_right, vss.y1 + GAP_NM + RAIL_NM)
    layout.paint(tech.MET3, vss)
    layout.paint(tech.MET3, vdd)

    def tie(ring, rail, x0, x1):
        """A met1 strap from a ring's top side to a rail, then via1 and via2 up to it."""
        top = ring.sides()[1]
        layout.paint(tech.MET1, Rect(x0, top.y0, x1, rail.y1))
        stack(layout, Rect(x0, rail.y0, x1, rail.y1), tech.MET1, tech.MET3)


    # primaries above the rails
    y = vdd.y1 + GAP_NM
    dp, dp_ring, dp_outer = ringed(layout, left, y, "p", pad_size.dp_strips, pad_sizing.DIODE_LENGTH_NM,
                                   pad_size.dp_width_nm, pad_sizing.DIODE_TAP_NM["p"])
    dn, dn_ring, dn_outer = ringed(layout, dp_outer.x1 + pad_sizing.PRIMARY_GAP_NM, y, "n",
                                   pad_size.dn_strips, pad_sizing.DIODE_LENGTH_NM,
                                   pad_size.dn_width_nm, pad_sizing.DIODE_TAP_NM["n"])

    def tie_down(ring, rail, x0, x1):
        """A met1 strap from a ring's bottom side down to a rail, then via1 and via2."""
        bottom = ring.sides()[0]
        layout.paint(tech.MET1, Rect(x0, rail.y0, x1, bottom.y1))
        stack(layout, Rect(x0, rail.y0, x1, rail.y1), tech.MET1, tech.MET3)

    # several narrow straps, because one wide strap would make the tap comb
    # wide metal, which needs twice the spacing to the strip fingers' ends
    straps = block_spans(dp_ring.outer.x0, dp_ring.outer.x1, TIE_NM, TIE_NM)
    for x0, x1 in straps:
        tie_down(dp_ring, vdd, x0, x1)
    vdd_straps = [Rect(x0, vdd.y1, x1, dp_ring.sides()[0].y0) for x0, x1 in straps]
    tie_down(dn_ring, vss, dn_ring.outer.x1 - STRAP_NM, dn_ring.outer.x1)
    vss_strap = Rect(dn_ring.outer.x1 - STRAP_NM, vss.y1, dn_ring.outer.x1, dn_ring.sides()[0].y0)

    # Riso beside Dn, its lower end down over the rails to CORE
    riso = poly_resistor.draw(layout, dn_outer.x1 + GAP_NM, y, pad_sizing.RISO_KIND,
                              pad_sizing.RISO_WIDTH_NM, pad_sizing.RISO_LENGTH_NM, RISO_SEGMENT_MAX_NM)
    core_end, pad_end = riso.ends

    # Riso's met2 strap down to CORE runs from the right side of its end, and
    # the secondaries' ties go at whichever edge of their rings is clear of
    # it, because the ties' via stacks hold met2
    core_strap_x0 = core_end.x1 - STRAP_NM
    keep_out = (core_strap_x0 - tech.RULES["m2.2"], core_end.x1 + tech.RULES["m2.2"])
    for ring, rail in ((dp2_ring, vdd), (dn2_ring, vss)):
        edges = [(ring.outer.x1 - STRAP_NM, ring.outer.x1), (ring.outer.x0, ring.outer.x0 + STRAP_NM)]
        clear = [(x0, x1) for x0, x1 in edges if x1 <= keep_out[0] or x0 >= keep_out[1]]
        if not clear:
            raise LayoutError(f"both ties of the ring at {ring.outer} cross Riso's strap to CORE")
        tie(ring, rail, *clear[0])

    # CORE: a met2 bus from Riso's lower end over the secondaries' strip buses,
    # with the port at the core edge
    core_bus = Rect(min(core_end.x0, dp2.strip_bus.x0), region_top + GAP_NM,
                    max(core_end.x1, dn2.strip_bus.x1), region_top + GAP_NM + CORE_BUS_NM)
    layout.paint(tech.MET2, core_bus)
    layout.paint(tech.MET2, core_end)
    layout.paint(tech.MET2, Rect(core_strap_x0, core_bus.y0, core_end.x1, core_end.y1))
    layout.via_blocks(tech.VIA1, core_end.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    for end in (dp2.strip_bus, dn2.strip_bus):
        layout.paint(tech.MET2, Rect(end.x0, end.y0, end.x1, core_bus.y1))
        layout.via_blocks(tech.VIA1, end.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    core_port = Rect(core_bus.x0, SLOT_EDGE_NM, core_bus.x0 + STRAP_NM, SLOT_EDGE_NM + CORE_BUS_NM)
    layout.paint(tech.MET2, Rect(core_port.x0, core_port.y0, core_port.x1, core_bus.y1))

    # PAD: via1 along the primaries' strip buses into met2, up over their rings to the pad
    landing_y0 = max(dp_outer.y1, dn_outer.y1) + GAP_NM
    landing = Rect(dp.strip_rects[0].x0, landing_y0, pad_end.x1, landing_y0 + LANDING_NM)
    for block in (dp, dn):
        bus = block.strip_bus
        layout.paint(tech.MET2, Rect(bus.x0, bus.y0, bus.x1, landing.y0))
        layout.via_blocks(tech.VIA1, bus.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    layout.paint(tech.MET2, Rect(pad_end.x0, pad_end.y0, pad_end.x1, landing.y0))
    layout.via_blocks(tech.VIA1, pad_end.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    stack(layout, landing, tech.MET2, tech.MET4)
    pad_x = (clamp_sizing.SLOT_WIDTH_NM - (bond_pad.OPENING_NM + 2 * bond_pad.ENCLOSURE_NM)) // 2
    pad = bond_pad.draw(layout, pad_x // tech.GRID * tech.GRID, landing.y1 + GAP_NM)
    layout.paint(tech.MET4, Rect(landing.x0, landing.y0, landing.x1, pad.metal4.y1))
    layout.paint(tech.MET4, Rect(pad.metal4.x0, landing.y0, pad.metal4.x1, pad.metal4.y1))


    layout.port("PAD", tech.MET5, pad.opening)
    layout.port("CORE", tech.MET2, core_port)
    layout.port("VDD", tech.MET3, vdd, use="power")
    layout.port("VSS", tech.MET3, vss, use="ground")
    diodes = {"dp": dp, "dn": dn, "dp2": dp2, "dn2": dn2}
    rings = {"dp": dp_ring, "dn": dn_ring, "dp2": dp2_ring, "dn2": dn2_ring}
    return PadCell(layout, diodes, riso, pad, landing, vdd_straps, vss_strap, rings)
