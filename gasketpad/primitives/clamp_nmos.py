"""Multi-finger nfet_01v8 array of the rail clamp, in mirrored rows about drain and source buses."""

from dataclasses import dataclass, field

from .. import tech
from ..magic import Layout, Rect

RULES = tech.RULES

SD_NM = 290
FINGER_EXTENSION_NM = 200
BAR_NM = 400
BAR_CONTACT_INSET_NM = 65
BAR_GAP_NM = 175
TAP_NM = 410
DRAIN_ZONE_NM = 3000
GATE_OVERHANG_NM = 600
TRUNK_NM = 400
CONTACT_INSET_NM = 60
STRIP_METAL_INSET_NM = 15
BUS_CLEARANCE_NM = 140
VIA_INSET_NM = 85
MIN_LENGTH_NM = 150
VIA_BLOCK_NM = 1000
VIA_GAP_NM = 300
TAP_OVERHANG_NM = 100
STRIP_BUS_OVERLAP_NM = 10
GATE_PAD_NM = 1200


class ClampError(ValueError):
    pass


@dataclass
class ClampArray:
    layout: Layout
    drain_buses: list = field(default_factory=list)
    source_buses: list = field(default_factory=list)
    source_sheets: list = field(default_factory=list)
    gate_pad: Rect = None
    bbox: Rect = None
    row_width_nm: int = 0
    fingers: int = 0
    drain_strip_count: int = 0
    source_strip_count: int = 0


def tap_distance_nm(finger_w_nm):
    """Farthest n+ diffusion from a p+ tap: a row's drain edge to the tap strip on its bar side.

    The drain zone between two rows holds no diffusion, and the tap across it
    is farther than the row's own.
    """
    return finger_w_nm + FINGER_EXTENSION_NM + BAR_NM + BAR_GAP_NM


def check(finger_w_nm, finger_l_nm, fingers_per_row, rows):
    if finger_w_nm < RULES["difftap.2"]:
        raise ClampError(f"finger width {finger_w_nm} nm is under the kit's {RULES['difftap.2']} nm")
    if finger_l_nm < MIN_LENGTH_NM:
        raise ClampError(f"finger length {finger_l_nm} nm is under the kit's {MIN_LENGTH_NM} nm")
    if finger_l_nm % tech.GRID or finger_w_nm % tech.GRID:
        raise ClampError("finger size is off the manufacturing grid")
    if fingers_per_row < 2 or fingers_per_row % 2:
        raise ClampError("fingers per row must be even, so that sources end each row")
    if rows < 2 or rows % 2:
        raise ClampError("rows must be even, so that the rows pair about their drain buses")
    if tap_distance_nm(finger_w_nm) > RULES["lu.2"]:
        raise ClampError(f"finger too wide: its drain edge lies {tap_distance_nm(finger_w_nm)} nm "
                         f"from its tap strip, beyond the kit's {RULES['lu.2']} nm tap distance")


def draw(finger_w_nm, finger_l_nm, fingers_per_row, rows, name="clamp_nmos"):
    check(finger_w_nm, finger_l_nm, fingers_per_row, rows)
    layout = Layout(name)
    array = ClampArray(layout)
    pitch = finger_l_nm + SD_NM
    width = fingers_per_row * pitch + SD_NM
    array.row_width_nm = width
    array.fingers = fingers_per_row * rows

    left, right = -GATE_OVERHANG_NM, width + GATE_OVERHANG_NM
    side_zone = TAP_NM + BAR_GAP_NM + BAR_NM + FINGER_EXTENSION_NM
    source_zone = 2 * side_zone - TAP_NM

    def tap_strip(y0):
        strip = Rect(-TAP_OVERHANG_NM, y0, width + TAP_OVERHANG_NM, y0 + TAP_NM)
        layout.paint(tech.PTAP, strip)
        inner = Rect(strip.x0 + RULES["licon.7"], y0 + RULES["licon.7"],
                     strip.x1 - RULES["licon.7"], y0 + TAP_NM - RULES["licon.7"])
        layout.paint(tech.PTAP_CONTACT, inner)
        layout.paint(tech.LI, strip)
        layout.paint(tech.MCON, inner)

    def gate_bar(y0):
        layout.paint(tech.POLY, Rect(left, y0, right, y0 + BAR_NM))
        contact = Rect(left + RULES["licon.8a"], y0 + BAR_CONTACT_INSET_NM,
                       right - RULES["licon.8a"], y0 + BAR_NM - BAR_CONTACT_INSET_NM)
        layout.paint(tech.POLY_CONTACT, contact)
        layout.paint(tech.LI, Rect(left, contact.y0, right, contact.y1))
        return contact

    # tap strips and mirrored rows
    tap_strip(0)
    y = side_zone
    row_spans = []
    straps = []
    for row in range(rows):
        bar_below = row % 2 == 0
        y0, y1 = y, y + finger_w_nm
        row_spans.append((y0, y1, bar_below))
        layout.paint(tech.NDIFF, Rect(0, y0, width, y1))
        if bar_below:
            bar_y = y0 - FINGER_EXTENSION_NM - BAR_NM
            poly_y0, poly_y1 = bar_y, y1 + FINGER_EXTENSION_NM
        else:
            bar_y = y1 + FINGER_EXTENSION_NM
            poly_y0, poly_y1 = y0 - FINGER_EXTENSION_NM, bar_y + BAR_NM
        straps.append(gate_bar(bar_y))
        for finger in range(fingers_per_row):
            x = SD_NM + finger * pitch
            layout.paint(tech.POLY, Rect(x, poly_y0, x + finger_l_nm, poly_y1))
        if row % 2 == 0:
            y = y1 + DRAIN_ZONE_NM
        elif row < rows - 1:
            tap_strip(y1 + FINGER_EXTENSION_NM + BAR_NM + BAR_GAP_NM)
            y = y1 + source_zone
        else:
            tap_strip(y1 + FINGER_EXTENSION_NM + BAR_NM + BAR_GAP_NM)
            y = y1 + side_zone

    # drain and source buses
    top = y
    source_zones = [(0, row_spans[0][0])]
    for row in range(1, rows - 1, 2):
        source_zones.append((row_spans[row][1], row_spans[row + 1][0]))
    source_zones.append((row_spans[-1][1], top))
    drain_zones = [(row_spans[row][1], row_spans[row + 1][0]) for row in range(0, rows, 2)]
    for zone0, zone1 in drain_zones:
        array.drain_buses.append(Rect(0, zone0 + BUS_CLEARANCE_NM, width, zone1 - BUS_CLEARANCE_NM))
    for index, (zone0, zone1) in enumerate(source_zones):
        bus0 = zone0 if index == 0 else zone0 + BUS_CLEARANCE_NM
        bus1 = zone1 if index == len(source_zones) - 1 else zone1 - BUS_CLEARANCE_NM
        array.source_buses.append(Rect(left + TRUNK_NM + BUS_CLEARANCE_NM, bus0,
                                       right - TRUNK_NM - BUS_CLEARANCE_NM, bus1))
    for bus in array.drain_buses + array.source_buses:
        layout.paint(tech.MET1, bus)
        layout.paint(tech.MET2, bus)
        layout.via_blocks(tech.VIA1, bus.grown(-VIA_INSET_NM), VIA_BLOCK_NM, VIA_GAP_NM)

    # source met2 sheets over the rows
    floors = [0] + [bus.y1 + RULES["m2.3b"] for bus in array.drain_buses]
    ceilings = [bus.y0 - RULES["m2.3b"] for bus in array.drain_buses] + [top]
    for bus, floor, ceiling in zip(array.source_buses, floors, ceilings):
        sheet = Rect(bus.x0, floor, bus.x1, ceiling)
        layout.paint(tech.MET2, sheet)
        array.source_sheets.append(sheet)

    # contacted strips
    for y0, y1, bar_below in row_spans:
        for strip in range(fingers_per_row + 1):
            x = strip * pitch
            contact = Rect(x + CONTACT_INSET_NM, y0 + CONTACT_INSET_NM,
                           x + SD_NM - CONTACT_INSET_NM, y1 - CONTACT_INSET_NM)
            layout.paint(tech.NDIFF_CONTACT, contact)
            layout.paint(tech.LI, Rect(contact.x0, contact.y0 - RULES["li.5"], contact.x1,
                                       contact.y1 + RULES["li.5"]))
            layout.paint(tech.MCON, contact)
            metal_x0 = x + STRIP_METAL_INSET_NM
            metal_x1 = x + SD_NM - STRIP_METAL_INSET_NM
            is_source = strip % 2 == 0
            # sources run to the bus on the bar's side, drains to the other
            if is_source == bar_below:
                metal = Rect(metal_x0, y0 - BUS_CLEARANCE_NM - STRIP_BUS_OVERLAP_NM, metal_x1, y1)
            else:
                metal = Rect(metal_x0, y0, metal_x1, y1 + BUS_CLEARANCE_NM + STRIP_BUS_OVERLAP_NM)
            layout.paint(tech.MET1, metal)
            if is_source:
                array.source_strip_count += 1
            else:
                array.drain_strip_count += 1

    # gate trunks and their join
    join0 = top + RULES["m2.3b"]
    join = Rect(left, join0, right, join0 + 2 * TRUNK_NM)
    inset = (TRUNK_NM - RULES["ct.1"]) // 2
    for x0 in (left, right - TRUNK_NM):
        layout.paint(tech.MET1, Rect(x0, straps[0].y0 - RULES["m1.5"], x0 + TRUNK_NM, join.y1))
        for strap in straps:
            layout.paint(tech.MCON, Rect(x0 + inset, strap.y0, x0 + TRUNK_NM - inset, strap.y1))
    layout.paint(tech.MET1, join)
    middle = width // 2 // tech.GRID * tech.GRID
    pad = Rect(middle - GATE_PAD_NM // 2, join.y0, middle + GATE_PAD_NM // 2, join.y1)
    layout.paint(tech.MET2, pad)
    layout.paint(tech.VIA1, pad.grown(-VIA_INSET_NM))
    array.gate_pad = pad
    array.bbox = layout.bbox()
    return array
