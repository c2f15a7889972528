"""The slot gp_ain_top, the pad cell over the rail clamp."""

from dataclasses import dataclass

from .. import clamp_sizing, tech
from ..magic import Layout, Rect
from . import ain, clamp

RULES = tech.RULES

SLOT_EDGE_NM = 700
WIDE_SPACE_NM = RULES["m4.5a"]
CHANNEL_NM = 6000
CORE_NM = 1500
CORE_WIRE_NM = 500
CORE_CLEARANCE_NM = 1000
# via3 and via4 in few large blocks, to keep the extracted network small
VIA3_BLOCK_NM = 2000
VIA3_GAP_NM = 1000
VIA4_BLOCK_NM = 3200
VIA4_GAP_NM = 1600
VIA_INSET_NM = 200


@dataclass
class SlotCell:
    layout: Layout
    pad: object
    clamp: object
    band: Rect
    vdd_rail: Rect
    vss_rail: Rect
    vss_channel: Rect
    core_route: list


def vias(layout, layer, rect):
    """Via3 or via4 blocks over `rect`, inset from its edges."""
    block, gap = (VIA3_BLOCK_NM, VIA3_GAP_NM) if layer == tech.VIA3 else (VIA4_BLOCK_NM, VIA4_GAP_NM)
    layout.via_blocks(layer, rect.grown(-VIA_INSET_NM), block, gap)


def pad_core_x0(pad_cell):
    """Left edge of gp_ain's CORE metal under its rails: Riso's strap, the secondaries and the port."""
    return min(pad_cell.resistor.ends[0].x0, pad_cell.diodes["dp2"].bbox.x0,
               pad_cell.layout.port_rect("CORE").x0)


def slot(pad_cell=None, clamp_cell=None, name="gp_ain_top"):
    """gp_ain_top from the drawn pad cell and clamp cell."""
    pad_cell = pad_cell or ain.pad_cell()
    clamp_cell = clamp_cell or clamp.clamp_cell()
    layout = Layout(name)
    slot_right = clamp_sizing.SLOT_WIDTH_NM - SLOT_EDGE_NM

    # clamp at the inner edge, pad cell on top of it
    clamp_box = clamp_cell.layout.bbox()
    clamp_dy = SLOT_EDGE_NM - clamp_box.y0
    layout.place(clamp_cell.layout.name, "xclamp", 0, clamp_dy)
    clamp_top = clamp_box.y1 + clamp_dy
    pad_dy = clamp_top
    layout.place(pad_cell.layout.name, "xpad", 0, pad_dy)

    def in_clamp(rect):
        return rect.moved(0, clamp_dy)

    def in_pad(rect):
        return rect.moved(0, pad_dy)

    pad_vdd = in_pad(pad_cell.layout.port_rect("VDD"))
    pad_vss = in_pad(pad_cell.layout.port_rect("VSS"))
    clamp_rail = in_clamp(clamp_cell.layout.port_rect("VSS"))
    clamp_strip = in_clamp(clamp_cell.vdd_strip)
    clamp_metal5_y0 = min(rect.y0 for rect in clamp_cell.layout.on(tech.MET5)) + clamp_dy

    # VDD: met3 band from the clamp's VDD strip up to under gp_ain's VSS rail,
    # met4 and met5 from the strip up over gp_ain's rails
    band = Rect(SLOT_EDGE_NM, clamp_top - RULES["m3.1"], pad_core_x0(pad_cell) - CORE_CLEARANCE_NM,
                pad_vss.y0 - RULES["m3.3d"])
    layout.paint(tech.MET3, band)
    vdd_rail = Rect(SLOT_EDGE_NM, clamp_strip.y0, slot_right, pad_vdd.y1)
    for metal in (tech.MET4, tech.MET5):
        layout.paint(metal, vdd_rail)
    above_clamp = Rect(band.x0, clamp_top, band.x1, band.y1)
    vias(layout, tech.VIA3, above_clamp)
    vias(layout, tech.VIA3, pad_vdd)
    vias(layout, tech.VIA4, Rect(vdd_rail.x0, clamp_top, vdd_rail.x1, vdd_rail.y1))

    # VSS: met4 under the clamp's rail and over both trunks, met5 under the
    # rail as far as the clamp's met5 allows
    vss_rail = Rect(SLOT_EDGE_NM, clamp_rail.y0, slot_right, clamp_rail.y1)
    vss_metal5 = Rect(SLOT_EDGE_NM, clamp_rail.y0, slot_right,
                      min(clamp_rail.y1, clamp_metal5_y0 - RULES["m5.2"]))
    layout.paint(tech.MET4, vss_rail)
    layout.paint(tech.MET5, vss_metal5)
    vias(layout, tech.VIA3, clamp_rail)
    vias(layout, tech.VIA4, vss_metal5)
    for trunk in clamp_cell.trunks:
        trunk = in_clamp(trunk)
        layout.paint(tech.MET4, Rect(trunk.x0, vss_rail.y0, trunk.x1, trunk.y1))
        vias(layout, tech.VIA3, Rect(trunk.x0, vss_rail.y1, trunk.x1, trunk.y1))

    # gp_ain's VSS rail down to the clamp's left trunk, under the VDD rail
    left_trunk = in_clamp(clamp_cell.trunks[0])
    channel = Rect(SLOT_EDGE_NM, left_trunk.y1 - CHANNEL_NM, SLOT_EDGE_NM + CHANNEL_NM, pad_vss.y1)
    for metal in (tech.MET1, tech.MET2):
        layout.paint(metal, channel)
    rail_stack = Rect(channel.x0, pad_vss.y0, channel.x1, pad_vss.y1)
    ain.stack(layout, rail_stack, tech.MET1, tech.MET3)
    ain.stack(layout, Rect(channel.x0, channel.y0, channel.x1, left_trunk.y1), tech.MET1,
              tech.MET2)

    # CORE: a narrow met2 wire from gp_ain's port along its foot to the right
    # edge and down the clamp's free channel to the inner edge, clear of
    # the rails' met3 so that little capacitance reaches PAD through Riso
    core = in_pad(pad_cell.layout.port_rect("CORE"))
    wire_x1 = slot_right - (clamp.CORE_CHANNEL_NM - CORE_WIRE_NM) // 2
    wire_x0 = wire_x1 - CORE_WIRE_NM
    route = [Rect(core.x0, core.y0, wire_x1, core.y0 + CORE_WIRE_NM),
             Rect(wire_x0, SLOT_EDGE_NM, wire_x1, core.y0 + CORE_WIRE_NM)]
    for rect in route:
        layout.paint(tech.MET2, rect)
    core_port = Rect(wire_x0, SLOT_EDGE_NM, wire_x1, SLOT_EDGE_NM + CORE_NM)

    # ports on the top cell's own metal
    layout.paint(tech.MET5, in_pad(pad_cell.layout.port_rect("PAD")))
    layout.port("PAD", tech.MET5, in_pad(pad_cell.layout.port_rect("PAD")))
    layout.port("CORE", tech.MET2, core_port)
    layout.port("VDD", tech.MET5, vdd_rail, use="power")
    layout.port("VSS", tech.MET5, vss_metal5, use="ground")
    return SlotCell(layout, pad_cell, clamp_cell, band, vdd_rail, vss_rail, channel, route)
