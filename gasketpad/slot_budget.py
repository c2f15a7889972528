"""Zap budgets of the drawn slot, item by item, and the printed hand analysis.

This module reads the slot's geometry, so it sits above the cells; the
equations it uses are those of gasketpad/clamp_sizing.py and
gasketpad/pad_sizing.py.
"""

import functools
import math
from dataclasses import dataclass, replace

from . import clamp_sizing, pad_cap, pad_sizing, tech
from .cells import ain_top, clamp
from .magic import Rect
from .primitives import diode_strip

def diode_series_ohm_um(budget=None, ron_scale=1.0, slot=None):
    """What the HBM benches put between each kit diode's well and its port, Ohm times um of its edge.

    Magic's rc netlist joins each diode's lumped well terminal to points
    across its net through the well's sheet resistance at low injection
    (950 Ohm a square in the n-well), and that resistor also holds the tap
    contacts. The benches replace it by this figure over the diode's own
    edge. For p+ in n-well it is Dp's on-resistance and the whole tap side of
    the positive zap's budget, up to the slot's VDD rail, over Dp's edge. For
    n+ in p-well it is Dn's on-resistance, its tap contacts and its wiring
    from the tap fingers to the slot's VSS port (the negative zaps' budget),
    over Dn's edge. The on-resistance part alone is multiplied by ron_scale,
    not the contacts and metal.
    """
    if not (math.isfinite(ron_scale) and ron_scale > 0):
        raise clamp_sizing.SizingError(f"an on-resistance scale of {ron_scale!r} is not a positive number")
    slot = slot or ain_top.slot()
    if budget is None:
        budget = zap_budget(slot)
    negative = negative_budget(slot, budget)
    size = pad_sizing.pad()
    return {"p": (ron_scale * budget.on_ohms + sum(budget.tap_side.values()))
            * size.dp.tap_facing_edge_um,
            "n": (ron_scale * negative.on_ohms + sum(negative.tap_side.values())
                  + sum(negative.vss_wiring.values())) * size.dn.tap_facing_edge_um}


# the corner of the positive zap's budget, PAD to VSS
ZAP_CORNER = ("ss", 85.0)

# the pad's met5 from its centre, where the zap lands, to its via4 row
PAD_SPREAD_SQUARES = 0.5


def cuts_within(layout, layer, regions):
    """Cuts that Magic places in the contact areas of a layer lying inside any of the regions."""
    count = 0
    for rect in layout.on(layer):
        if any(region.x0 <= rect.x0 and rect.x1 <= region.x1 and region.y0 <= rect.y0
               and rect.y1 <= region.y1 for region in regions):
            count += tech.cut_count(rect.width, layer) * tech.cut_count(rect.height, layer)
    return count


def through_cuts(layout, layer, regions):
    count = cuts_within(layout, layer, regions)
    if not count:
        raise clamp_sizing.SizingError(f"no {layer} cut in the zap path")
    return tech.CUT_OHMS[layer] / count


def squares(length_nm, width_nm):
    return length_nm / width_nm


def metal_over(layout, layer, strip):
    """Width of the drawn metal that runs along a diode strip."""
    widths = [rect.width for rect in layout.on(layer)
              if strip.x0 <= rect.x0 and rect.x1 <= strip.x1 and rect.y0 < strip.y1
              and strip.y0 < rect.y1]
    if not widths:
        raise clamp_sizing.SizingError("no met1 along a diode strip")
    return min(widths)


def finger_ohms(layout, fingers, length_nm):
    """Met1 fingers fed along their length, a third of end to end each, all in parallel."""
    width = metal_over(layout, tech.MET1, fingers[0])
    return tech.SHEET_OHMS[tech.MET1] * squares(length_nm, width) / 3 / len(fingers)


def landing_items(pad_cell):
    """The PAD side that both primaries share: the pad, its via4, the met4 down to the landing and the landing's vias."""
    cell, pad, landing = pad_cell.layout, pad_cell.pad, pad_cell.landing
    metal4_drop = Rect(pad.metal4.x0, landing.y0, pad.metal4.x1, pad.metal4.y0)
    return {
        "met5 pad": PAD_SPREAD_SQUARES * tech.SHEET_OHMS[tech.MET5],
        "via4 under the pad": through_cuts(cell, tech.VIA4, [pad.metal4]),
        "met4 to the landing": tech.SHEET_OHMS[tech.MET4]
        * squares(metal4_drop.height, metal4_drop.width),
        "via3 in the landing": through_cuts(cell, tech.VIA3, [landing]),
        "via2 in the landing": through_cuts(cell, tech.VIA2, [landing]),
    }


def rail_volts(budget):
    """VDD over VSS with the budget's current from VDD through the clamp to VSS: the rails and the clamp."""
    wiring = sum(budget.vdd_side.values()) + sum(budget.vss_side.values())
    return budget.current_a * wiring + budget.clamp_v


@dataclass(frozen=True)
class ZapBudget:
    current_a: float
    pad_side: dict
    junction_v: float
    on_ohms: float
    tap_side: dict
    vdd_side: dict
    clamp_v: float
    vss_side: dict

    @property
    def pad_to_vdd_ohms(self):
        """PAD to the VDD port without the junction: its wiring, contacts and on-resistance."""
        return sum(self.pad_side.values()) + self.on_ohms + sum(self.tap_side.values())

    @property
    def pad_over_vdd_v(self):
        """PAD over the VDD port when PAD is zapped against VDD: Dp forward and its wiring."""
        return self.current_a * self.pad_to_vdd_ohms + self.junction_v

    @property
    def rail_v(self):
        """VDD over VSS when VDD is zapped against VSS: the rails and the clamp."""
        return rail_volts(self)

    @property
    def pad_v(self):
        """PAD over VSS when PAD is zapped against VSS: both paths above in series."""
        return self.pad_over_vdd_v + self.rail_v


def zap_budget(slot, size=None, current_a=clamp_sizing.HBM_PEAK_A, corner=ZAP_CORNER):
    """PAD to VSS voltage of the positive zap on the drawn slot, item by item.

    The current goes from the pad through Dp to VDD, along the slot's VDD
    rail into the clamp and out of its source to the VSS rail. Each via and
    contact group is counted as drawn, all its cuts in parallel. The clamp
    carries the current with the model margin, its gate at the coupling with
    Ctimer low, at the slow, hot corner.
    """
    size = size or clamp_sizing.clamp()
    process, temp_c = corner
    pad_cell, clamp_cell = slot.pad, slot.clamp
    cell = pad_cell.layout
    dp = pad_cell.diodes["dp"]
    landing = pad_cell.landing
    strips, taps = dp.strip_rects, dp.tap_rects
    geometry = diode_strip.geometry("p", dp.strips, dp.length_nm, dp.width_nm,
                                    taps[0].width)

    pad_side = {
        **landing_items(pad_cell),
        "met2 to Dp's strip bus": tech.SHEET_OHMS[tech.MET2]
        * squares(landing.y0 - dp.strip_bus.y1, dp.strip_bus.width),
        "via1 on Dp's strip bus": through_cuts(cell, tech.VIA1, [dp.strip_bus]),
        "met1 strips": finger_ohms(cell, strips, dp.length_nm),
        "mcon on the strips": through_cuts(cell, tech.MCON, strips),
        "licon on the anodes": through_cuts(cell, tech.PDIODE_CONTACT, strips),
    }
    junction = pad_sizing.junction_v(current_a, geometry.area_um2, geometry.perimeter_um, temp_c)
    on_ohms = pad_sizing.DIODE_ON_OHM_UM["p"] / geometry.tap_facing_edge_um

    vdd = cell.port_rect("VDD")
    straps = pad_cell.vdd_straps
    stack = [Rect(strap.x0, vdd.y0, strap.x1, vdd.y1) for strap in straps]
    pad_vdd = vdd.moved(0, slot_offset(slot, pad_cell.layout.name))
    tap_side = {
        "licon on the tap fingers": through_cuts(cell, tech.NTAP_CONTACT, taps),
        "mcon on the tap fingers": through_cuts(cell, tech.MCON, taps),
        "met1 tap fingers": finger_ohms(cell, taps, dp.length_nm),
        "met1 straps to the VDD rail": tech.SHEET_OHMS[tech.MET1]
        * squares(straps[0].height, sum(strap.width for strap in straps)),
        "via1 at the VDD rail": through_cuts(cell, tech.VIA1, stack),
        "via2 at the VDD rail": through_cuts(cell, tech.VIA2, stack),
        "via3 onto the slot's VDD rail": through_cuts(slot.layout, tech.VIA3, [pad_vdd]),
    }

    rail = slot.vdd_rail
    band = slot.band
    clamp_dy = slot_offset(slot, clamp_cell.layout.name)
    clamp_top = clamp_cell.layout.bbox().y1 + clamp_dy
    sheet_4_5 = 1 / (1 / tech.SHEET_OHMS[tech.MET4] + 1 / tech.SHEET_OHMS[tech.MET5])
    vdd_side = {
        "met4 and met5 down to the band": sheet_4_5 * squares(pad_vdd.y0 - band.y1, rail.width),
        "via3 into the band": through_cuts(slot.layout, tech.VIA3,
                                           [Rect(band.x0, rail.y0, band.x1, band.y1)]),
        "met3 band": tech.SHEET_OHMS[tech.MET3]
        * squares((band.y1 - clamp_top) // 2, band.width),
        **clamp_cell_items(clamp_cell, size),
    }

    coupling_low = clamp_sizing.weakest_coupling(size.width_um)
    placed = replace(size, process=process, temp_c=temp_c)
    clamp_v = clamp_sizing.clamp_drop_v(placed, current_a * clamp_sizing.MODEL_MARGIN, coupling_low,
                                        drawn_source_allowance(clamp_cell))

    trunks = [trunk.moved(0, clamp_dy) for trunk in clamp_cell.trunks]
    vss_side = {
        "via3 onto the VSS trunks and rail": through_cuts(slot.layout, tech.VIA3,
                                                          trunks + [slot.vss_rail]),
    }
    return ZapBudget(current_a, pad_side, junction, on_ohms, tap_side, vdd_side, clamp_v,
                     vss_side)


def drawn_source_allowance(clamp_cell):
    """The clamp's source allowance, Ohm, from its drawn source sheets and VSS trunks."""
    left, right = clamp_cell.trunks
    sheets = [(sheet.y0, sheet.y1) for sheet in clamp_cell.source_sheets]
    return clamp_sizing.source_allowance_ohms(sheets, right.x0 - left.x1, left.width)


def plate_ohms(clamp_cell):
    """The drawn met3 plate over the clamp from its top, under the gate island, down to the drain buses."""
    plate = clamp_cell.plate
    buses = [(bus.y0, bus.y1) for bus in clamp_cell.drain_buses]
    return clamp_sizing.drain_plate_ohms(plate.y1, buses, plate.width)


@functools.lru_cache(maxsize=None)
def fitted_plate_ohms():
    """The plate of the array that the drain allowance holds for, laid out by the cell."""
    size = clamp_sizing.sized(clamp_sizing.FITTED_ROWS, clamp_sizing.FITTED_FINGERS_PER_ROW,
                              clamp_sizing.FITTED_TRUNK_NM)
    return plate_ohms(clamp.clamp_cell(size))


def clamp_cell_items(clamp_cell, size):
    """The clamp cell's own part of the VDD side of the zap, item by item, Ohm, read from its drawing.

    The current comes down the capacitor block's met3 from the cell's VDD
    port, past the gate island and down the plate over the array into the
    drain buses. The drain allowance moves with the plate's squares from the
    fitted array.
    """
    clamp_vdd = clamp_cell.layout.port_rect("VDD")
    clamp_top = clamp_cell.layout.bbox().y1
    island = clamp_cell.gate
    left, right = clamp_cell.trunks
    wide = tech.RULES["m3.3d"]
    pillars_nm = (island.x0 - wide - (left.x1 + wide)) + (right.x0 - wide - (island.x1 + wide))
    path = clamp_sizing.clamp_path(size)
    drain = clamp_sizing.DRAIN_WIRING_OHMS + plate_ohms(clamp_cell) - fitted_plate_ohms()
    return {
        "met3 of the capacitor block": tech.SHEET_OHMS[tech.MET3]
        * squares(clamp_top - clamp_vdd.y0, clamp_vdd.width),
        "met3 beside the gate island": tech.SHEET_OHMS[tech.MET3]
        * squares(island.height + 2 * wide, pillars_nm),
        "drain plate, buses and contacts": drain + path.drain_contact_ohms + path.drain_metal_ohms,
    }


@dataclass(frozen=True)
class PlannedClamp:
    """Hand figures of a clamp candidate laid out by the cell generators."""
    size: clamp_sizing.Clamp
    ctimer_pf: float
    vd: float
    vg: float
    current_a: float
    source_parts: dict
    source_ohms: float
    cell_items: dict
    zap_current_a: float
    clamp_v: float

    @property
    def cell_wiring_ohms(self):
        return sum(self.cell_items.values())

    @property
    def rail_share_v(self):
        """VDD over VSS across the clamp cell alone at the zap current: its drop and its own VDD side."""
        return self.clamp_v + self.zap_current_a * self.cell_wiring_ohms


def planned_clamp(rows, fingers_per_row, trunk_nm, ctimer_pf=None, vd=None, vg=None,
                  zap_current_a=clamp_sizing.HBM_PEAK_A, corner=ZAP_CORNER):
    """Hand current and rail share of a clamp that is not drawn, from its rows and trunks.

    rows: finger rows of gp_clamp_fet, even. fingers_per_row: fingers of
    7 um by 0.18 um in each row, even. trunk_nm: width of each of the two VSS
    trunks beside the ring, nm (6000 today). ctimer_pf: nominal Ctimer, pF,
    today's 32 pF if None; Rtimer is sized for it as clamp_sizing.timer does.
    vd, vg: drain and gate bias of the current, V, by default the candidate's
    sizing bias (2.05 V with the gate at its coupling with Ctimer low).
    zap_current_a and corner: the zap current and the (process, temp_c) of
    the current and the rail share, 1.33 A at ss and 85 C by default.

    gp_clamp is laid out in Python by the cells' own code, without Magic,
    and read as zap_budget reads the drawn slot. The record holds the hand
    current at (vd, vg), the source allowance and its parts that follow the
    drawing, the clamp cell's own VDD side item by item, and the clamp's
    drop at the zap current times the model margin with Ctimer low, as in
    zap_budget. Its rail_share_v adds the VDD side at the zap current, and
    leaves out the slot's rails above and below the cell.
    """
    size = clamp_sizing.sized(rows, fingers_per_row, trunk_nm, ctimer_pf)
    ctimer_pf = clamp_sizing.CTIMER_PF if ctimer_pf is None else ctimer_pf
    cell = clamp.clamp_cell(size, clamp_sizing.timer(size, ctimer_pf))
    left, right = cell.trunks
    sheets = [(sheet.y0, sheet.y1) for sheet in cell.source_sheets]
    allowance = drawn_source_allowance(cell)
    process, temp_c = corner
    placed = replace(size, process=process, temp_c=temp_c)
    vd = size.vds if vd is None else vd
    vg = size.vgs if vg is None else vg
    current = clamp_sizing.clamp_current(placed, vd, vg, source_ohms=allowance)
    clamp_v = clamp_sizing.clamp_drop_v(placed, zap_current_a * clamp_sizing.MODEL_MARGIN,
                                        size.coupling_low, allowance)
    return PlannedClamp(size, ctimer_pf, vd, vg, current,
                        clamp_sizing.source_wiring_parts(sheets, right.x0 - left.x1, left.width),
                        allowance, clamp_cell_items(cell, size), zap_current_a, clamp_v)


def parallel_sheet(*layers):
    """Sheet resistance of metals stacked over the same outline, Ohm a square."""
    return 1 / sum(1 / tech.SHEET_OHMS[layer] for layer in layers)


def tap_comb(cell, block):
    """A diode block's tap bus together with its met1 down to its ring's bottom side."""
    bus = block.tap_bus
    found = [rect for rect in cell.on(tech.MET1) if rect.x0 == bus.x0 and rect.x1 == bus.x1
             and rect.y1 == bus.y1 and rect.y0 < bus.y0]
    if len(found) != 1:
        raise clamp_sizing.SizingError(f"{len(found)} met1 joins from a tap bus to its ring")
    return found[0]


def mcon_ladder_ohms(layout, strip):
    """A strip's li and mcons from its licon area's middle to its met1, Ohm.

    Magic joins the licon area of a strip at one node in its middle. A
    single column of mcon cuts comes back from the GDS as separate squares,
    so the li carries the strip's current along its length to them, a
    ladder of li steps and 9.3 Ohm cuts. Several columns come back as one
    area, and then the mcons are joined at the same middle.
    """
    contacts = [rect for rect in layout.on(diode_contact(layout, strip))
                if strip.x0 <= rect.x0 and rect.x1 <= strip.x1 and strip.y0 <= rect.y0
                and rect.y1 <= strip.y1]
    if len(contacts) != 1:
        raise clamp_sizing.SizingError(f"a diode strip at x = {strip.x0} nm holds "
                                       f"{len(contacts)} contact areas")
    area = contacts[0]
    cut_ohms = tech.CUT_OHMS[tech.MCON]
    rows = tech.cut_count(area.height, tech.MCON)
    if not rows:
        raise clamp_sizing.SizingError(f"no mcon cut on the strip at x = {strip.x0} nm")
    if tech.cut_count(area.width, tech.MCON) > 1:
        return cut_ohms / (rows * tech.cut_count(area.width, tech.MCON))
    border, size, space = tech.CUTS[tech.MCON]
    first = area.y0 + border + (area.height - 2 * border - (rows * size + (rows - 1) * space)) / 2
    cuts = [first + size / 2 + index * (size + space) for index in range(rows)]
    per_nm = tech.SHEET_OHMS[tech.LI] / area.width
    middle = (area.y0 + area.y1) / 2

    def side(positions):
        """One side's ladder seen from the middle, its cuts in order from the middle outward."""
        ohms = cut_ohms
        for inner, outer in zip(positions[-2::-1], positions[:0:-1]):
            ohms = 1 / (1 / cut_ohms + 1 / (ohms + per_nm * abs(outer - inner)))
        return ohms + per_nm * abs(positions[0] - middle)

    upper = [cut for cut in cuts if cut > middle + 0.5]
    lower = [cut for cut in cuts if cut < middle - 0.5][::-1]
    conductance = sum(1 / cut_ohms for cut in cuts if abs(cut - middle) <= 0.5)
    conductance += sum(1 / side(positions) for positions in (upper, lower) if positions)
    return 1 / conductance


def diode_contact(layout, strip):
    """The diode contact layer that a strip's contact area is drawn in."""
    for kind in diode_strip.KINDS.values():
        if any(strip.x0 <= rect.x0 and rect.x1 <= strip.x1 and strip.y0 <= rect.y0
               and rect.y1 <= strip.y1 for rect in layout.on(kind.diode_contact)):
            return kind.diode_contact
    raise clamp_sizing.SizingError(f"no diode contact on the strip at x = {strip.x0} nm")


def dn_pad_side(pad_cell):
    """PAD to Dn's cathodes, item by item, Ohm: the shared landing, Dn's bus, strips and contacts."""
    cell = pad_cell.layout
    dn = pad_cell.diodes["dn"]
    strips = dn.strip_rects
    mcon_ohms = through_cuts(cell, tech.MCON, strips)
    ladder_ohms = 1 / sum(1 / mcon_ladder_ohms(cell, strip) for strip in strips)
    return {
        **landing_items(pad_cell),
        "met2 to Dn's strip bus": tech.SHEET_OHMS[tech.MET2]
        * squares(pad_cell.landing.y0 - dn.strip_bus.y1, dn.strip_bus.width),
        "via1 on Dn's strip bus": through_cuts(cell, tech.VIA1, [dn.strip_bus]),
        "met1 strips": finger_ohms(cell, strips, dn.length_nm),
        "mcon on the strips": mcon_ohms,
        "li along the strips to their mcons": ladder_ohms - mcon_ohms,
        "licon on the cathodes": through_cuts(cell, tech.NDIODE_CONTACT, strips),
    }


def farthest_nm(x_nm, rects):
    """The largest distance along x from a point to the middle of any of the rectangles."""
    if not rects:
        raise clamp_sizing.SizingError("no tap finger to feed the tap bus")
    return max(abs(x_nm - (rect.x0 + rect.x1) / 2) for rect in rects)


def dn_vss_wiring(slot):
    """Dn's metal from its tap fingers to the slot's VSS port, item by item, Ohm.

    The fingers feed the tap bus along its length, which runs to the 1 um
    strap at the ring's far corner and down to gp_ain's VSS rail. The rail
    runs to the channel at the slot's left edge, the channel down to the
    clamp's left trunk, and the trunk down to the slot's VSS rail, whose
    port is read at its middle. Each via group is counted as drawn, all its
    cuts in parallel, and each metal run by its squares.
    """
    pad_cell = slot.pad
    cell = pad_cell.layout
    dn = pad_cell.diodes["dn"]
    taps = dn.tap_rects
    comb = tap_comb(cell, dn)
    strap = pad_cell.vss_strap
    rail = cell.port_rect("VSS")
    stack = Rect(strap.x0, rail.y0, strap.x1, rail.y1)
    channel = slot.vss_channel
    pad_dy = slot_offset(slot, cell.name)
    rail_stack = Rect(channel.x0, rail.y0 + pad_dy, channel.x1, rail.y1 + pad_dy)
    trunk = slot.clamp.trunks[0].moved(0, slot_offset(slot, slot.clamp.layout.name))
    port = slot.layout.port_rect("VSS")
    strap_x = (strap.x0 + strap.x1) / 2
    farthest = farthest_nm(strap_x, taps)
    metal1 = tech.SHEET_OHMS[tech.MET1]
    return {
        "met1 tap fingers": finger_ohms(cell, taps, dn.length_nm),
        "met1 tap bus to the strap": metal1 * squares(farthest, comb.height) / 3,
        "met1 strap to gp_ain's VSS rail": metal1 * squares(strap.height, strap.width),
        "met1 over the strap's vias": metal1 * squares(stack.height, stack.width) / 3,
        "via1 at gp_ain's VSS rail": through_cuts(cell, tech.VIA1, [stack]),
        "via2 at gp_ain's VSS rail": through_cuts(cell, tech.VIA2, [stack]),
        "met3 VSS rail to the channel": tech.SHEET_OHMS[tech.MET3]
        * squares(strap_x - channel.x1, rail.height),
        "via2 into the channel": through_cuts(slot.layout, tech.VIA2, [rail_stack]),
        "met1 and met2 channel": parallel_sheet(tech.MET1, tech.MET2)
        * squares(rail_stack.y0 - trunk.y1, channel.width),
        "met2 to met4 trunk": parallel_sheet(tech.MET2, tech.MET3, tech.MET4)
        * squares(trunk.y1 - slot.vss_rail.y1, trunk.width),
        "VSS rail to the port's middle": parallel_sheet(tech.MET2, tech.MET3, tech.MET4, tech.MET5)
        * squares((port.x0 + port.x1) / 2 - trunk.x1, slot.vss_rail.height),
    }


@dataclass(frozen=True)
class NegativeBudget:
    """The negative zaps' path, PAD pulled below VSS through Dn, with the clamp's rail part for hbm_nd."""
    current_a: float
    pad_side: dict
    junction_v: float
    on_ohms: float
    tap_side: dict
    vss_wiring: dict
    vdd_side: dict
    clamp_v: float
    vss_side: dict

    @property
    def dn_ohms(self):
        """PAD to the VSS port without Dn's junction."""
        return (sum(self.pad_side.values()) + self.on_ohms + sum(self.tap_side.values())
                + sum(self.vss_wiring.values()))

    @property
    def pad_under_vss_v(self):
        """PAD below VSS when PAD is zapped negative against VSS (hbm_ns)."""
        return self.current_a * self.dn_ohms + self.junction_v

    @property
    def rail_v(self):
        """VDD over VSS when the zap current runs from VDD through the clamp."""
        return rail_volts(self)

    @property
    def pad_under_vdd_v(self):
        """PAD below VDD when PAD is zapped negative against VDD (hbm_nd): the clamp and Dn in series."""
        return self.rail_v + self.pad_under_vss_v


def negative_budget(slot, budget=None, temp_c=None):
    """The negative zaps' budget on the drawn slot, item by item.

    Dn takes the zap current from its tap fingers to PAD: its wiring from
    the VSS port, its tap contacts, its on-resistance over its tap-facing
    edge, its junction at the budget's temperature and its PAD side. The
    zap against VDD adds the rail and the clamp of the positive budget
    (`budget`, zap_budget's by default) in series.
    """
    budget = budget or zap_budget(slot)
    temp_c = ZAP_CORNER[1] if temp_c is None else temp_c
    pad_cell = slot.pad
    cell = pad_cell.layout
    dn = pad_cell.diodes["dn"]
    geometry = diode_strip.geometry("n", dn.strips, dn.length_nm, dn.width_nm,
                                    dn.tap_rects[0].width)
    junction = pad_sizing.junction_v(budget.current_a, geometry.area_um2, geometry.perimeter_um,
                                     temp_c, pad_sizing.PW2ND)
    tap_side = {
        "licon on the tap fingers": through_cuts(cell, tech.PTAP_CONTACT, dn.tap_rects),
        "mcon on the tap fingers": through_cuts(cell, tech.MCON, dn.tap_rects),
    }
    return NegativeBudget(budget.current_a, dn_pad_side(pad_cell), junction,
                          pad_sizing.DIODE_ON_OHM_UM["n"] / geometry.tap_facing_edge_um, tap_side,
                          dn_vss_wiring(slot), dict(budget.vdd_side), budget.clamp_v,
                          dict(budget.vss_side))


def negative_report(negative):
    """The negative zaps' items and figures, refused where one is not a finite number."""
    lines = []
    for group in (negative.pad_side, negative.tap_side, negative.vss_wiring):
        for name, ohms in group.items():
            if not math.isfinite(ohms):
                raise clamp_sizing.SizingError(f"the negative zaps' item {name} of {ohms} Ohm is not finite")
            lines.append(f"negative_zap_ohms[{name}] = {ohms:.4f}")
    for name in ("junction_v", "on_ohms", "pad_under_vss_v", "rail_v", "pad_under_vdd_v"):
        if not math.isfinite(getattr(negative, name)):
            raise clamp_sizing.SizingError(f"the negative zaps' {name} of {getattr(negative, name)} "
                                           "is not finite")
    lines += [f"negative_zap_junction_v = {negative.junction_v:.3f}",
              f"negative_zap_on_ohms = {negative.on_ohms:.4f}",
              f"negative_zap_dn_ohms = {negative.dn_ohms:.4f}",
              f"negative_zap_pad_under_vss_v = {negative.pad_under_vss_v:.3f}",
              f"negative_zap_rail_v = {negative.rail_v:.3f}",
              f"negative_zap_pad_under_vdd_v = {negative.pad_under_vdd_v:.3f}"]
    return "\n".join(lines) + "\n"


def checked_zap(budget):
    """The budget, if each of its three zaps keeps its node within the limit."""
    for zap, node, volts, limit in (
            ("PAD to VDD", "PAD over VDD", budget.pad_over_vdd_v, clamp_sizing.PAD_LIMIT_V),
            ("VDD to VSS", "VDD", budget.rail_v, clamp_sizing.RAIL_LIMIT_V),
            ("PAD to VSS", "PAD", budget.pad_v, clamp_sizing.PAD_LIMIT_V)):
        if not math.isfinite(volts):
            raise clamp_sizing.SizingError(f"the budget of the zap from {zap} puts {node} at {volts} V")
        if not volts <= limit:
            raise clamp_sizing.SizingError(f"the budget of the zap from {zap} puts {node} at {volts:.3f} V, "
                              f"over {limit} V")
    return budget


def slot_offset(slot, cell_name):
    """Vertical offset of a placed cell in the slot."""
    placed = [instance for instance in slot.layout.instances if instance.cell == cell_name]
    if len(placed) != 1:
        raise clamp_sizing.SizingError(f"the slot places {cell_name} {len(placed)} times")
    return placed[0].y


def zap_report(budget):
    lines = [f"zap_current_a = {budget.current_a:.4f}"]
    for group in (budget.pad_side, budget.tap_side, budget.vdd_side, budget.vss_side):
        for name, ohms in group.items():
            lines.append(f"zap_ohms[{name}] = {ohms:.4f}")
    lines += [f"zap_junction_v = {budget.junction_v:.3f}",
              f"zap_on_ohms = {budget.on_ohms:.4f}",
              f"zap_pad_to_vdd_ohms = {budget.pad_to_vdd_ohms:.4f}",
              f"zap_clamp_v = {budget.clamp_v:.3f}",
              f"zap_pad_v = {budget.pad_v:.3f}",
              f"zap_pad_over_vdd_v = {budget.pad_over_vdd_v:.3f}",
              f"zap_rail_v = {budget.rail_v:.3f}",
              f"zap_limit_v = {clamp_sizing.PAD_LIMIT_V:.1f}",
              f"zap_rail_limit_v = {clamp_sizing.RAIL_LIMIT_V:.1f}"]
    return "\n".join(lines) + "\n"


def bench_budget(slot, process, temp_c, cap, size=None):
    """The zap budget at a bench's corner: Ctimer at its capacitors and the clamp without the model margin."""
    size = size or clamp_sizing.clamp()
    budget = zap_budget(slot, size, corner=(process, temp_c))
    placed = replace(size, process=process, temp_c=temp_c)
    drive = clamp_sizing.coupling(clamp_sizing.corner_ctimer_pf(cap), size.width_um, size.finger_l_nm)
    return replace(budget, clamp_v=clamp_sizing.clamp_drop_v(placed, budget.current_a, drive,
                                                             drawn_source_allowance(slot.clamp)))


@dataclass(frozen=True)
class PadZap:
    pad_v: float
    vdd_v: float
    core_v: float
    riso_a: float
    riso_ohms: float
    secondary_v: float
    secondary_ohms: float


def pad_zap(budget, temp_c=ZAP_CORNER[1], riso=None, secondary=None):
    """PAD, VDD and CORE at the peak of the zap from PAD to VSS, and Riso's current.

    The zap current takes the budget's path, so PAD is the whole budget and
    VDD its rail part. CORE sits above VDD by Dp2's forward drop and its own
    series resistance at Riso's current, and that current is PAD less CORE
    over Riso; the two are solved together by bisection.
    """
    riso = pad_sizing.riso_ohms("low") if riso is None else riso
    secondary = secondary or pad_sizing.pad().dp2
    if not riso > 0 or not math.isfinite(riso):
        raise clamp_sizing.SizingError(f"Riso of {riso} Ohm")
    if not budget.pad_over_vdd_v > 0:
        raise clamp_sizing.SizingError(f"PAD over VDD of {budget.pad_over_vdd_v} V in the budget")
    series = pad_sizing.zap_ohms("p", secondary)

    def junction(current):
        return pad_sizing.junction_v(current, secondary.area_um2, secondary.perimeter_um, temp_c)

    low, high = 0.0, budget.pad_over_vdd_v / riso
    for _ in range(60):
        current = (low + high) / 2
        if junction(current) + current * (series + riso) < budget.pad_over_vdd_v:
            low = current
        else:
            high = current
    current = (low + high) / 2
    core_v = budget.rail_v + junction(current) + current * series
    return PadZap(budget.pad_v, budget.rail_v, core_v, current, riso, junction(current), series)


def checked_riso(pad_size, zap):
    """The larger of Riso's bound and its hand current at the zap's peak, if both are within the rating."""
    for name, current in (("bound", pad_size.riso_peak_a), ("current at the zap's peak", zap.riso_a)):
        if not current <= pad_sizing.riso_rating_a():
            raise clamp_sizing.SizingError(f"Riso's {name} of {current * 1e3:.3f} mA is over its rating of "
                              f"{pad_sizing.riso_rating_a() * 1e3:.3f} mA")
    return max(pad_size.riso_peak_a, zap.riso_a)


def pad_zap_report(zap):
    return "\n".join([f"zap_vdd_v = {zap.vdd_v:.3f}",
                      f"zap_core_v = {zap.core_v:.3f}",
                      f"zap_dp2_junction_v = {zap.secondary_v:.3f}",
                      f"zap_dp2_ohms = {zap.secondary_ohms:.2f}"]) + "\n"


def report():
    size = clamp_sizing.clamp()
    path = clamp_sizing.clamp_path(size)
    timer_size = clamp_sizing.timer(size)
    lines = [
        f"hbm_peak_a = {clamp_sizing.HBM_PEAK_A:.4f}",
        f"clamp_vds_v = {size.vds:.3f}",
        f"clamp_coupling_low = {size.coupling_low:.4f}",
        f"clamp_vgs_v = {size.vgs:.4f}",
        f"clamp_current_ma_per_um = {size.current_per_um * 1e3:.4f}",
        f"clamp_width_without_wiring_um = {size.width_needed_um:.1f}",
        f"clamp_rows = {size.rows}",
        f"clamp_fingers_per_row = {size.fingers_per_row}",
        f"clamp_width_um = {size.width_um:.1f}",
        f"clamp_current_a = {clamp_sizing.clamp_current(size, size.vds, size.vgs):.4f}",
        f"sizing_corner = {size.process}_{size.temp_c:.0f}c",
        f"gate_to_drain_pf = {clamp_sizing.gate_load(size.width_um).drain_pf:.3f}",
        f"gate_to_source_pf = {clamp_sizing.gate_load(size.width_um).source_pf:.3f}",
        f"coupling_nominal = {clamp_sizing.coupling(clamp_sizing.CTIMER_PF, size.width_um):.4f}",
        f"clamp_target_a = {clamp_sizing.HBM_PEAK_A * clamp_sizing.MODEL_MARGIN:.4f}",
        f"strip_current_ma = {size.strip_current_a * 1e3:.3f}",
        f"met1_capacity_ma_per_um = {clamp_sizing.metal_capacity_a_per_um(tech.MET1) * 1e3:.2f}",
        f"strip_capacity_ma = {path.strip_width_um * clamp_sizing.metal_capacity_a_per_um(tech.MET1) * 1e3:.3f}",
        f"bus_current_a = {size.bus_current_a:.4f}",
        f"licon_per_strip = {path.licon_per_strip}",
        f"mcon_per_strip = {path.mcon_per_strip}",
        f"via1_per_drain_bus = {path.via1_per_drain_bus}",
        f"drain_contact_ohms = {path.drain_contact_ohms:.4f}",
        f"source_contact_ohms = {path.source_contact_ohms:.4f}",
        f"drain_metal_ohms = {path.drain_metal_ohms:.4f}",
        f"source_metal_ohms = {path.source_metal_ohms:.4f}",
        f"gate_bar_ohms = {path.bar_ohms:.0f}",
        f"row_gate_pf = {path.row_gate_pf:.3f}",
        f"gate_tau_ns = {path.gate_tau_ns:.4f}",
        f"ctimer_pf = {clamp_sizing.CTIMER_PF:.3f}",
        f"rtimer_length_um = {timer_size.rtimer_length_nm / 1000:.3f}",
        f"rtimer_segments = {timer_size.segments}",
        f"rtimer_kohm_low = {timer_size.rtimer_ohms['low'] / 1e3:.2f}",
        f"rtimer_kohm_nominal = {timer_size.rtimer_ohms['nom'] / 1e3:.2f}",
        f"timer_us_low = {timer_size.constant_us['low']:.3f}",
        f"timer_us_nominal = {timer_size.constant_us['nom']:.3f}",
    ]
    pad_size = pad_sizing.pad()
    anode_ohms, cathode_ohms = pad_sizing.pad_side_ohms(pad_size.dp, pad_size.dn)
    slot = ain_top.slot()
    budget = checked_zap(zap_budget(slot))
    zap = pad_zap(budget)
    checked_riso(pad_size, zap)
    lines += [
        f"dp_strips = {pad_size.dp_strips}",
        f"dp_strip_width_um = {pad_size.dp_width_nm / 1000:.3f}",
        f"dp_area_um2 = {pad_size.dp.area_um2:.2f}",
        f"dp_tap_facing_edge_um = {pad_size.dp.tap_facing_edge_um:.1f}",
        f"dp_anode_contacts = {pad_size.dp.strip_contacts}",
        f"dp_anode_contact_ohms = {anode_ohms:.3f}",
        f"dn_strips = {pad_size.dn_strips}",
        f"dn_strip_width_um = {pad_size.dn_width_nm / 1000:.3f}",
        f"dn_area_um2 = {pad_size.dn.area_um2:.2f}",
        f"dn_tap_facing_edge_um = {pad_size.dn.tap_facing_edge_um:.1f}",
        f"dn_cathode_contacts = {pad_size.dn.strip_contacts}",
        f"dn_cathode_contact_ohms = {cathode_ohms:.3f}",
        f"dp_zap_ohms = {pad_sizing.zap_ohms('p', pad_size.dp):.3f}",
        f"dn_zap_ohms = {pad_sizing.zap_ohms('n', pad_size.dn):.3f}",
        f"riso_ohms_low = {pad_size.riso_ohms['low']:.1f}",
        f"riso_ohms_nominal = {pad_size.riso_ohms['nom']:.1f}",
        f"riso_ohms_high = {pad_size.riso_ohms['high']:.1f}",
        f"riso_zap_ma = {zap.riso_a * 1e3:.2f}",
        f"riso_bound_ma = {pad_size.riso_peak_a * 1e3:.2f}",
        f"riso_rating_ma = {pad_sizing.riso_rating_a() * 1e3:.2f}",
    ]
    return ("\n".join(lines) + "\n" + pad_cap.report(slot.pad, slot) + zap_report(budget)
            + pad_zap_report(zap)
            + negative_report(negative_budget(slot, budget)))


if __name__ == "__main__":
    print(report(), end="")
