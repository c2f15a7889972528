"""The clamp transistor cell gp_clamp_fet: the array in its ring, with VDD, GATE and VSS wiring."""

import math
from dataclasses import dataclass

from .. import clamp_sizing, tech
from ..magic import Layout, Rect
from ..primitives import clamp_nmos, guard_ring, mim_array, poly_resistor

RING_VIA_INSET_NM = 75
VIA_INSET_NM = clamp_nmos.VIA_INSET_NM
VIA_BLOCK_NM = clamp_nmos.VIA_BLOCK_NM
VIA_GAP_NM = clamp_nmos.VIA_GAP_NM

# gp_clamp: keep off the slot's edges, wide met3 spacing, capm to unrelated
# met3 (capm.11, and the bottom plate's 1.2 um of capm.2b with capm.3), capm to
# capm (capm.2b on both bottom plates), capm to via2 (capm.8)
SLOT_EDGE_NM = 700
WIDE_SPACE_NM = tech.RULES["m3.3d"]
CAPM_TO_METAL3_NM = tech.RULES["capm.11"]
CAPM_SPACE_NM = 1500
CAPM_TO_VIA2_NM = tech.RULES["capm.8"]
MIN_PLATE_NM = 2000
ISLAND_NM = mim_array.STRAP_MIN_NM + tech.GRID
ISLAND_GAP_NM = 500
CORE_CHANNEL_NM = 2000
# met3 to met5 strip above the capacitor block that ties the stacked plates'
# met5 to VDD, clear of the stacked plates (cap2m.11)
VDD_STRIP_NM = 4000


def both_pf(plates):
    """Ctimer of plates with their stacked plates, pF."""
    stacked = [mim_array.stacked_plate(plate) for plate in plates]
    return mim_array.total_pf(plates) + mim_array.total_pf(stacked)


def via2_stack(layout, rect):
    """met2 and met3 over `rect`, joined by a via2 array."""
    layout.paint(tech.MET2, rect)
    layout.paint(tech.MET3, rect)
    layout.via_blocks(tech.VIA2, rect.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)


def clamp_fet(size=None, name="gp_clamp_fet"):
    size = size or clamp_sizing.clamp()
    array = clamp_nmos.draw(size.finger_w_nm, size.finger_l_nm, size.fingers_per_row, size.rows,
                            name=name)
    layout = array.layout
    ring = guard_ring.ptap_ring(layout, array.bbox)
    bottom, _, left, right = ring.sides()

    # VSS trunks, rail and ring ties
    trunk = size.trunk_nm
    extra = trunk - guard_ring.RING_NM
    vss_left = Rect(left.x1 - trunk, ring.outer.y0 - extra, left.x1, ring.outer.y1)
    vss_right = Rect(right.x0, ring.outer.y0 - extra, right.x0 + trunk, ring.outer.y1)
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


@dataclass
class ClampCell:
    layout: Layout
    plates: list
    resistor: object
    gate: Rect
    trunks: list
    stacked: list
    vdd_strip: Rect
    source_sheets: list
    drain_buses: list
    plate: Rect


def gate_island(layout, center_x, y0):
    """A met3 pad joined by via2 to met2 below and by via3 to met4 above, on the gate net."""
    half = ISLAND_NM // 2
    island = Rect(center_x - half, y0, center_x + half, y0 + ISLAND_NM)
    layout.paint(tech.MET2, island)
    layout.paint(tech.MET3, island)
    layout.paint(tech.MET4, island)
    layout.via_blocks(tech.VIA2, island.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    layout.via_blocks(tech.VIA3, island.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    return island


def clamp_cell(size=None, timer_size=None, name="gp_clamp"):
    """gp_clamp: the clamp transistor cell, Ctimer over it, beside it and above it, and Rtimer."""
    size = size or clamp_sizing.clamp()
    timer_size = timer_size or clamp_sizing.timer(size)
    fet, array, ring = clamp_fet(size)
    box = fet.bbox()
    dx = SLOT_EDGE_NM - box.x0
    layout = Layout(name)
    layout.place(fet.name, "x1", dx, 0)

    def moved(rect):
        return rect.moved(dx, 0)

    _, _, left, right = (moved(side) for side in ring.sides())
    outer = moved(ring.outer)
    rail = moved(fet.port_rect("VSS"))
    trunk_left_x1 = left.x1
    trunk_right_x0 = right.x0
    fet_right = box.x1 + dx
    # the slot's CORE wire runs down the right edge, clear of this cell's metal
    slot_right = clamp_sizing.SLOT_WIDTH_NM - SLOT_EDGE_NM - CORE_CHANNEL_NM

    # gate: a met2 bridge from the clamp's gate pad over the ring to a via stack
    pad = moved(array.gate_pad)
    layout.paint(tech.MET2, Rect(pad.x0, pad.y0, pad.x1, outer.y1 + ISLAND_GAP_NM + ISLAND_NM))
    island = gate_island(layout, (pad.x0 + pad.x1) // 2 // tech.GRID * tech.GRID,
                         outer.y1 + ISLAND_GAP_NM)

    # Rtimer at the foot of the column beside the clamp
    column_x0 = fet_right + WIDE_SPACE_NM
    resistor = poly_resistor.draw(layout, column_x0 + CAPM_TO_METAL3_NM, box.y0 + SLOT_EDGE_NM,
                                  clamp_sizing.RTIMER_KIND, clamp_sizing.RTIMER_WIDTH_NM,
                                  timer_size.rtimer_length_nm, clamp_sizing.RTIMER_SEGMENT_MAX_NM)
    ground_end, gate_end = resistor.ends
    layout.paint(tech.MET2, Rect(trunk_right_x0, ground_end.y0, ground_end.x1, ground_end.y1))
    layout.via_blocks(tech.VIA1, ground_end.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)
    resistor_island = gate_island(layout, (gate_end.x0 + gate_end.x1) // 2 // tech.GRID * tech.GRID,
                                  resistor.bbox.y1 + ISLAND_GAP_NM)
    layout.paint(tech.MET2, Rect(gate_end.x0, gate_end.y0, gate_end.x1, resistor_island.y1))
    layout.via_blocks(tech.VIA1, gate_end.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)

    # VDD met3: over the clamp around the gate island, the column and the top block
    over_x0 = trunk_left_x1 + WIDE_SPACE_NM
    over_x1 = trunk_right_x0 - WIDE_SPACE_NM
    top_y0 = island.y1 + WIDE_SPACE_NM
    plate_bottom = rail.y1 + WIDE_SPACE_NM
    over = Rect(over_x0, plate_bottom, over_x1, island.y0 - WIDE_SPACE_NM)
    pillars = [Rect(over_x0, plate_bottom, island.x0 - WIDE_SPACE_NM, top_y0),
               Rect(island.x1 + WIDE_SPACE_NM, plate_bottom, over_x1, top_y0)]
    column = Rect(column_x0, resistor_island.y1 + WIDE_SPACE_NM, slot_right, top_y0)
    for rect in [over, column] + pillars:
        layout.paint(tech.MET3, rect)

    # capm: strips over the clamp between the drain buses' via2, the column, the top block
    over_region = Rect(trunk_left_x1 + CAPM_TO_METAL3_NM, rail.y1 + CAPM_TO_METAL3_NM,
                       trunk_right_x0 - CAPM_TO_METAL3_NM, island.y0 - CAPM_TO_METAL3_NM)
    bands = [Rect(over_region.x0, bus.y0 + VIA_INSET_NM - CAPM_TO_VIA2_NM, over_region.x1,
                  bus.y1 - VIA_INSET_NM + CAPM_TO_VIA2_NM) for bus in map(moved, array.drain_buses)]
    plates = mim_array.fit_plates(over_region, bands, MIN_PLATE_NM)
    plates.append(Rect(column_x0 + CAPM_TO_METAL3_NM, resistor_island.y1 + CAPM_TO_METAL3_NM,
                       slot_right - tech.RULES["capm.3"], top_y0 - CAPM_SPACE_NM))
    # the block above makes up the rest of Ctimer, to the grid step
    top_x0 = SLOT_EDGE_NM + tech.RULES["capm.3"]
    top_x1 = slot_right - tech.RULES["capm.3"]
    missing_pf = timer_size.ctimer_pf - both_pf(plates)
    height_um = (missing_pf * 1000 / (2 * mim_array.AREA_FF_PER_UM2["nom"])
                 / ((top_x1 - top_x0) / 1000))
    height = max(MIN_PLATE_NM, math.floor(height_um * 1000 / tech.GRID) * tech.GRID)
    top_plate = Rect(top_x0, island.y1 + CAPM_TO_METAL3_NM, top_x1,
                     island.y1 + CAPM_TO_METAL3_NM + height)
    while both_pf(plates + [top_plate]) < timer_size.ctimer_pf:
        top_plate = Rect(top_x0, top_plate.y0, top_x1, top_plate.y1 + tech.GRID)
    plates.append(top_plate)

    # VDD strip above the block, from its met3 up to met5
    strip_y0 = mim_array.stacked_plate(top_plate).y1 + tech.RULES["cap2m.11"]
    vdd_strip = Rect(SLOT_EDGE_NM, strip_y0, slot_right, strip_y0 + VDD_STRIP_NM)
    layout.paint(tech.MET3, Rect(SLOT_EDGE_NM, top_y0, slot_right, vdd_strip.y1))
    for metal in (tech.MET4, tech.MET5):
        layout.paint(metal, vdd_strip)
    for via in (tech.VIA3, tech.VIA4):
        block = mim_array.STACK_BLOCK_NM if via == tech.VIA4 else VIA_BLOCK_NM
        layout.via_blocks(via, vdd_strip.grown(-tech.RULES["m5.3"]), block,
                          mim_array.STACK_CONTACT_GAP_NM + 2 * tech.RULES["via4.4"])

    # met4 gate net joining every top plate and both islands
    over_plates = [plate for plate in plates if plate.x1 <= trunk_right_x0]
    column_plate = plates[-2]
    straps = [Rect(min(plate.x0 for plate in over_plates), min(plate.y0 for plate in over_plates),
                   max(plate.x1 for plate in over_plates), top_plate.y1),
              Rect(column_plate.x0, resistor_island.y0, column_plate.x1, top_plate.y1),
              Rect(resistor_island.x0, resistor_island.y0, column_plate.x1, resistor_island.y1)]
    mim = mim_array.draw(layout, plates, straps, stacked=True)

    # met5 over every stacked plate, joined to the strip
    layout.paint(tech.MET5, Rect(min(plate.x0 for plate in mim.stacked),
                                 min(plate.y0 for plate in mim.stacked),
                                 max(plate.x1 for plate in mim.stacked), vdd_strip.y1))

    # ports on the top cell's own metal
    vdd = layout.paint(tech.MET3, Rect(SLOT_EDGE_NM, top_y0, slot_right, top_y0 + MIN_PLATE_NM))
    layout.paint(tech.MET3, rail)
    layout.port("VDD", tech.MET3, vdd, use="power")
    layout.port("VSS", tech.MET3, rail, use="ground")
    layout.label("GATE", tech.MET4, island)
    trunks = [Rect(rail.x0, rail.y0, trunk_left_x1, outer.y1),
              Rect(trunk_right_x0, rail.y0, rail.x1, outer.y1)]
    return ClampCell(layout, mim.plates, resistor, island, trunks, mim.stacked, vdd_strip,
                     [moved(sheet) for sheet in array.source_sheets],
                     [moved(bus) for bus in array.drain_buses], over)
