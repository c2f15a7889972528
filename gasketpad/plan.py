"""Hand model of a planned point of the second floorplan: geometry, zap budgets and the metal rule.

Dp and Dn lie side by side (Dp on the left, fingers along the slot's depth) wholly under
the bond pad's plate, their rings on the plate's inner edge. A via stack from the plate
lands on every anode and cathode finger, and stacked met1 to met3 straps on the tap
fingers run straight out to the rails, which cross the slot on met4 and met5 just inside
the pad, VDD nearer. The order places the clamp, whose cell is drawn at the planned rows
only to read its height and met3. Each simplification is stated where it is made.
"""

import functools
import math
from dataclasses import dataclass
from typing import NamedTuple

from . import clamp_sizing, metal_rule, pad_sizing, slot_budget, tech
from .cells import clamp
from .primitives import bond_pad, diode_strip, guard_ring
from .slot_budget import PAD_SPREAD_SQUARES, ZAP_CORNER, cuts_within, parallel_sheet

RULES = tech.RULES
ORDERS = ("own_slot", "die_edge", "short_clamp")

PLATE_NM = bond_pad.OPENING_NM + 2 * bond_pad.ENCLOSURE_NM
SLOT_NM = clamp_sizing.SLOT_WIDTH_NM
SLOT_EDGE_NM = 700
GAP_NM = 2000
# rails across the slot, met4 and met5, a little over the 8.03 um that the
# metal rule asks for the whole zap
RAIL_NM = 8500
# what the slot leaves beside the pad, before met5's spacing to the plate
SIDE_RAIL_NM = (SLOT_NM - PLATE_NM) // 2
# Riso, the secondaries and CORE's bus: gp_ain from its foot to its VSS rail
INNER_BAND_NM = 16560
# CORE's wire in today's slot less the clamp's height (175.09 against 162.4 um)
FOOT_RUN_NM = 12690
# the pad's part of a slot from the die edge: the plate, the rails and the inner band
PAD_DEPTH_NM = 2 * SLOT_EDGE_NM + PLATE_NM + 4 * GAP_NM + 2 * RAIL_NM + INNER_BAND_NM

# limits of a plan's inputs
MAX_STRIPS = 40
MAX_COLUMNS = 8
MAX_ROWS = 40
TRUNK_RANGE_NM = (1000, 20000)

SHEET_4_5 = parallel_sheet(tech.MET4, tech.MET5)
TRUNK_LAYERS = (tech.MET2, tech.MET3, tech.MET4)
STRAP_LAYERS = (tech.MET1, tech.MET2, tech.MET3)
RAIL_LAYERS = (tech.MET4, tech.MET5)
CONTACTS = {"p": (tech.PDIODE_CONTACT, tech.NTAP_CONTACT), "n": (tech.NDIODE_CONTACT, tech.PTAP_CONTACT)}
JUNCTIONS = {"p": pad_sizing.PD2NW, "n": pad_sizing.PW2ND}


class PlanError(ValueError):
    pass


def whole(value, low, high, what, step=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlanError(f"{what} {value!r} is not a whole number")
    if not low <= value <= high or value % step:
        raise PlanError(f"{what} {value} is not a multiple of {step} from {low} to {high}")


@dataclass(frozen=True)
class Plan:
    dp_strips: int
    dp_length_nm: int
    dp_columns: int
    dn_strips: int
    dn_length_nm: int
    dn_columns: int
    dp_tap_columns: int
    dn_tap_columns: int
    clamp_rows: int
    trunk_nm: int
    order: str

    def __post_init__(self):
        for key in ("dp", "dn"):
            whole(getattr(self, f"{key}_strips"), 1, MAX_STRIPS, f"{key}_strips")
            whole(getattr(self, f"{key}_length_nm"), diode_strip.MIN_LENGTH_NM, PLATE_NM,
                  f"{key}_length_nm", tech.GRID)
            for part in ("columns", "tap_columns"):
                whole(getattr(self, f"{key}_{part}"), 1, MAX_COLUMNS, f"{key}_{part}")
        whole(self.clamp_rows, 2, MAX_ROWS, "clamp_rows", 2)
        whole(self.trunk_nm, *TRUNK_RANGE_NM, "trunk_nm", tech.GRID)
        if self.order not in ORDERS:
            raise PlanError(f"order {self.order!r} is not one of {', '.join(ORDERS)}")


def cuts(width_nm, length_nm, layer):
    return tech.cut_count(width_nm, layer) * tech.cut_count(length_nm, layer)


@dataclass(frozen=True)
class Block:
    """One primary in its ring: its outline, its fingers' metal widths and cut counts per finger."""
    kind: str
    strips: int
    length_nm: int
    shape: diode_strip.Geometry
    outer_width_nm: int
    outer_height_nm: int
    strap_in_block_nm: int
    finger_nm: int
    stack_nm: int
    top_nm: int
    strap_nm: int
    strip_cuts: dict
    tap_cuts: dict


def least_width(*layers):
    """The narrowest metal that holds one column of each of these cuts, nm."""
    return max(2 * tech.CUTS[layer][0] + tech.CUTS[layer][1] for layer in layers)


# a stack holds one column of via1 to via3 on met2 and met3, and met4 one of via4
STACK_NM = max(least_width(tech.VIA1, tech.VIA2, tech.VIA3), RULES["m3.1"])
TOP_NM = least_width(tech.VIA3, tech.VIA4)
# the least mcon columns on a finger for Magic to join its contact area at
# one node, with no li ladder along it
LEAST_MCON_COLUMNS = 2


def block(plan, key):
    """Dp or Dn of the plan: its ringed outline and the metal and cuts of its fingers.

    Each strip's stack is as narrow as one column of via1 to via3 allows on
    met2 and met3, and its met4 as narrow as one column of via4, both
    centred on the strip and run along its length, so that the stack stays
    as far as it can from the tap straps beside it. Every finger, strip or
    tap, must hold two mcon columns, so that no finger has an li ladder.
    """
    kind = {"dp": "p", "dn": "n"}[key]
    strips, length = getattr(plan, f"{key}_strips"), getattr(plan, f"{key}_length_nm")
    contact_pitch = pad_sizing.CONTACT_PITCH_NM
    width = diode_strip.MIN_WIDTH_NM + (getattr(plan, f"{key}_columns") - 1) * contact_pitch
    tap = diode_strip.TAP_NM + (getattr(plan, f"{key}_tap_columns") - 1) * contact_pitch
    shape = diode_strip.geometry(kind, strips, length, width, tap)
    margin = guard_ring.CLEARANCE_NM + guard_ring.RING_NM + (RULES["difftap.10"] if kind == "p" else 0)
    contact_nm = width - 2 * diode_strip.strip_contact_inset(width)
    tap_contact_nm = tap - 2 * diode_strip.tap_contact_inset(tap)
    contact_length = length - 2 * diode_strip.END_INSET_NM
    finger = contact_nm + 2 * RULES["m1.4"]
    strap = tap_contact_nm + 2 * RULES["m1.4"]
    pitch = tap + width + 2 * diode_strip.SPACING_NM
    for what, nm in (("strip", contact_nm), ("tap", tap_contact_nm)):
        if tech.cut_count(nm, tech.MCON) < LEAST_MCON_COLUMNS:
            raise PlanError(f"a {what} finger of {key.title()} {nm} nm wide holds fewer than "
                            f"{LEAST_MCON_COLUMNS} mcon columns")
    stack, top = STACK_NM, TOP_NM
    spacing = RULES["m3.3d"] if strap > tech.WIDE_METAL else RULES["m3.2"]
    if (pitch - strap - stack) / 2 < spacing:
        raise PlanError(f"a stack of {stack} nm and a strap of {strap} nm leave under {spacing} nm "
                        f"between them at a pitch of {pitch} nm")
    if pitch - top < RULES["m4.2"]:
        raise PlanError(f"met4 of {top} nm at a pitch of {pitch} nm is under met4's spacing")
    diode_contact, tap_contact = CONTACTS[kind]
    strip_cuts = {tech.VIA4: cuts(top, length, tech.VIA4),
                  tech.VIA3: cuts(min(stack, top), length, tech.VIA3),
                  tech.VIA2: cuts(stack, length, tech.VIA2),
                  tech.VIA1: cuts(min(finger, stack), length, tech.VIA1),
                  tech.MCON: cuts(contact_nm, contact_length, tech.MCON),
                  diode_contact: shape.strip_contacts // strips}
    tap_cuts = {tap_contact: shape.tap_contacts // (strips + 1),
                tech.MCON: cuts(tap_contact_nm, contact_length, tech.MCON),
                tech.VIA1: cuts(strap, length, tech.VIA1), tech.VIA2: cuts(strap, length, tech.VIA2),
                tech.VIA3: cuts(strap, RAIL_NM, tech.VIA3)}
    for layer, count in list(strip_cuts.items()) + list(tap_cuts.items()):
        if not count > 0:
            raise PlanError(f"no {layer} cut fits a finger of {key.title()}: stack {stack} nm, "
                            f"met4 {top} nm, strap {strap} nm wide")
    # a strap runs from its tap finger's end across the bus zone and the ring
    return Block(kind, strips, length, shape, shape.width_nm + 2 * margin, shape.height_nm + 2 * margin,
                 diode_strip.BUS_GAP_NM + diode_strip.BUS_NM + margin, finger, stack, top, strap,
                 strip_cuts, tap_cuts)


def blocks(plan):
    return block(plan, "dp"), block(plan, "dn")


def fits(plan):
    """Dp's n-well, the well-to-ring gap and Dn's p+ ring side by side within the plate's edges."""
    dp, dn = blocks(plan)
    return (dp.outer_width_nm + pad_sizing.PRIMARY_GAP_NM + dn.outer_width_nm <= PLATE_NM
            and max(dp.outer_height_nm, dn.outer_height_nm) <= PLATE_NM)


def strap_area_under_pad_um2(plan):
    """Met3 of the tap straps under the plate: each tap finger's length and its run to the block's edge."""
    dp, dn = blocks(plan)
    return {rail: (diode.strips + 1) * diode.strap_nm * (diode.length_nm + diode.strap_in_block_nm) / 1e6
            for rail, diode in (("VDD", dp), ("VSS", dn))}


@functools.lru_cache(maxsize=None)
def planned_clamp(rows, trunk_nm):
    """The clamp at the planned rows and trunks, laid out with Ctimer following the rows (slot_budget.planned_clamp)."""
    return slot_budget.planned_clamp(rows, clamp_sizing.clamp().fingers_per_row, trunk_nm, ctimer_pf(rows))


def clamp_size(rows, trunk_nm=clamp_sizing.VSS_TRUNK_NM):
    """Today's row at the planned rows; the row leaves room for Rtimer's column and CORE's channel."""
    return planned_clamp(rows, trunk_nm).size


@functools.lru_cache(maxsize=None)
def clamp_cell(rows, trunk_nm=clamp_sizing.VSS_TRUNK_NM):
    """gp_clamp drawn at the planned rows and trunks, with Ctimer following the rows."""
    size = clamp_size(rows, trunk_nm)
    return clamp.clamp_cell(size, clamp_sizing.timer(size, ctimer_pf(rows)))


def clamp_height_um(plan):
    """The clamp cell's height as drawn at the planned rows, trunks and Ctimer."""
    return clamp_cell(plan.clamp_rows, plan.trunk_nm).layout.bbox().height / 1000


def core_run_um(plan):
    """CORE's met2 from Riso across the inner band (16.56 um at most), and past the clamp in short_clamp."""
    run = INNER_BAND_NM / 1000
    if plan.order == "short_clamp":
        run += FOOT_RUN_NM / 1000 + clamp_height_um(plan)
    return run


def slot_area_um2(plan):
    """One slot of the pad's part, a gap and the clamp, or in own_slot two of the deeper part."""
    height = clamp_height_um(plan) * 1000
    pad = PAD_DEPTH_NM
    if plan.order == "own_slot":
        clamp_depth = 2 * SLOT_EDGE_NM + height + GAP_NM + 2 * RAIL_NM + 2 * GAP_NM
        return 2 * SLOT_NM * max(pad, clamp_depth) / 1e6
    return SLOT_NM * (pad + height + GAP_NM) / 1e6


def ctimer_pf(rows):
    """Ctimer that keeps today's coupling at a row count, because the gate's load grows with the width."""
    return clamp_sizing.CTIMER_PF * rows / clamp_sizing.clamp().rows


def clamp_share_v(plan):
    """The clamp's drop at the zap's peak with the model margin, as zap_budget takes it.

    Ss and 85 C, the gate at the weakest coupling with Ctimer following the
    rows and 12 % low, the source allowance scaled with the drawn array and
    trunks.
    """
    return planned_clamp(plan.clamp_rows, plan.trunk_nm).clamp_v


def clamp_parts(plan):
    """The planned clamp cell's capacitor block height and its VDD strip's via3."""
    cell = clamp_cell(plan.clamp_rows, plan.trunk_nm)
    return (cell.layout.bbox().y1 - cell.trunks[0].y1,
            cuts_within(cell.layout, tech.VIA3, [cell.vdd_strip]))


def trunk_via3(plan):
    """Via3 where both trunks' heads meet the VSS rail, across the rail's width."""
    return 2 * cuts(plan.trunk_nm, RAIL_NM, tech.VIA3)


def run_items(plan, rail):
    """The rail from a diode's straps to the clamp's head in the plan's order, Ohm.

    own_slot: the clamp's slot abuts on Dp's side, and the rail runs from the
    diode's middle to that slot's middle. die_edge: along the rail to the
    slot's edge, then beside the pad to the clamp. short_clamp: each rail
    turns to the clamp over its half of the slot; VDD's crossing of VSS is left out.
    """
    dp, dn = blocks(plan)
    across = (SLOT_NM - PLATE_NM) / 2 + dp.outer_width_nm / 2
    if rail == "VSS":
        across += (dp.outer_width_nm + dn.outer_width_nm) / 2 + pad_sizing.PRIMARY_GAP_NM
    if plan.order == "own_slot":
        return {f"met4 and met5 {rail} rail into the clamp's slot":
                SHEET_4_5 * (across + SLOT_NM / 2) / RAIL_NM}
    if plan.order == "die_edge":
        along = across - SIDE_RAIL_NM / 2 if rail == "VDD" else SLOT_NM - SIDE_RAIL_NM / 2 - across
        return {f"met4 and met5 {rail} rail to the slot's edge": SHEET_4_5 * along / RAIL_NM,
                f"met4 and met5 {rail} rail beside the pad":
                SHEET_4_5 * (GAP_NM + RAIL_NM / 2 + PLATE_NM + GAP_NM) / SIDE_RAIL_NM}
    half = (SLOT_NM - 2 * SLOT_EDGE_NM - GAP_NM) / 2
    length = RAIL_NM / 2 + 3 * GAP_NM + RAIL_NM + INNER_BAND_NM
    return {f"met4 and met5 {rail} over the inner band": SHEET_4_5 * length / half}


def rail_items(plan):
    """VDD over VSS beside the clamp's own drop, Ohm: the rails and the clamp's wiring.

    The clamp cell at the planned rows turns its head (the VDD strip over
    the capacitor block) to the rails. Its own VDD side is read from its
    drawing as zap_budget reads today's (slot_budget.clamp_cell_items). Both
    trunks, widened outward to trunk_nm on met2 to met4, carry the sources
    up past the block (narrowed for them) to the VSS rail; their run beside
    the array is in the clamp's scaled source allowance, and the wider
    cell's fit in the slot is not checked.
    """
    block_nm, strip_via3 = clamp_parts(plan)
    cell = clamp_cell(plan.clamp_rows, plan.trunk_nm)
    vdd_side = {
        **run_items(plan, "VDD"),
        "via3 into the clamp's VDD strip": tech.CUT_OHMS[tech.VIA3] / strip_via3,
        **slot_budget.clamp_cell_items(cell, clamp_size(plan.clamp_rows, plan.trunk_nm)),
    }
    vss_side = {
        "met2 to met4 trunks past the capacitor block": parallel_sheet(*TRUNK_LAYERS) * block_nm
        / (2 * plan.trunk_nm),
        "via3 from the trunks into the VSS rail": tech.CUT_OHMS[tech.VIA3] / trunk_via3(plan),
        **run_items(plan, "VSS"),
    }
    return vdd_side, vss_side


def pad_items(diode):
    """The plate to a diode's PAD-side contacts, all strips in parallel, Ohm.

    A met1 finger fed from its stack and drained into its contacts along its
    length is charged a third of end to end, an upper bound. The stacks'
    met2 to met4 pass the current through their cuts and are not charged.
    """
    names = {tech.VIA4: "via4 from the plate", tech.VIA3: "via3 in the stacks",
             tech.VIA2: "via2 in the stacks", tech.VIA1: "via1 onto the fingers",
             tech.MCON: "mcon on the fingers", CONTACTS[diode.kind][0]: "licon on the strips"}
    items = {"met5 plate": PAD_SPREAD_SQUARES * tech.SHEET_OHMS[tech.MET5],
             "met1 fingers": tech.SHEET_OHMS[tech.MET1] * diode.length_nm / diode.finger_nm / 3 / diode.strips}
    for layer, name in names.items():
        items[name] = tech.CUT_OHMS[layer] / (diode.strip_cuts[layer] * diode.strips)
    return items


def tap_items(diode, key):
    """A diode's tap contacts and straps to the middle of its rail, all taps in parallel, Ohm.

    The straps (met1 to met3 joined by via1 and via2) count a third of the
    finger, along which they are fed, then their run out to the rail, the
    same in every order. End taps count as whole ones.
    """
    taps = diode.strips + 1
    tap_contact = CONTACTS[diode.kind][1]
    sheet = parallel_sheet(*STRAP_LAYERS) / (diode.strap_nm * taps)
    rail = "VDD" if key == "dp" else "VSS"
    # from the plate's edge to the middle of the rail, Dn's past the VDD rail
    out = GAP_NM + RAIL_NM / 2 + (0 if key == "dp" else RAIL_NM + GAP_NM)
    return {
        "licon on the tap fingers": tech.CUT_OHMS[tap_contact] / (diode.tap_cuts[tap_contact] * taps),
        "mcon on the tap fingers": tech.CUT_OHMS[tech.MCON] / (diode.tap_cuts[tech.MCON] * taps),
        "via1 in the straps": tech.CUT_OHMS[tech.VIA1] / (diode.tap_cuts[tech.VIA1] * taps),
        "via2 in the straps": tech.CUT_OHMS[tech.VIA2] / (diode.tap_cuts[tech.VIA2] * taps),
        "straps along the tap fingers": sheet * diode.length_nm / 3,
        f"straps out to the {rail} rail": sheet * (diode.strap_in_block_nm + out),
        f"via3 into the {rail} rail": tech.CUT_OHMS[tech.VIA3] / (diode.tap_cuts[tech.VIA3] * taps),
    }


@dataclass(frozen=True)
class Diode:
    """A primary's part of a zap: Ohm items each side of its junction and its on-resistance."""
    pad_side: dict
    junction_v: float
    on_ohms: float
    tap_side: dict

    def volts(self, current_a):
        return (current_a * (sum(self.pad_side.values()) + self.on_ohms + sum(self.tap_side.values()))
                + self.junction_v)


@dataclass(frozen=True)
class Budgets:
    current_a: float
    ron_scale: float
    dp: Diode
    dn: Diode
    vdd_side: dict
    clamp_v: float
    vss_side: dict

    @property
    def pad_over_vdd_v(self):
        return self.dp.volts(self.current_a)

    @property
    def rail_v(self):
        return self.current_a * (sum(self.vdd_side.values()) + sum(self.vss_side.values())) + self.clamp_v

    @property
    def pad_v(self):
        return self.pad_over_vdd_v + self.rail_v

    @property
    def pad_under_vss_v(self):
        return self.dn.volts(self.current_a)

    @property
    def pad_under_vdd_v(self):
        return self.pad_under_vss_v + self.rail_v

    def zaps(self):
        return {"hbm_pd": self.pad_over_vdd_v, "hbm_rail": self.rail_v, "hbm_ps": self.pad_v,
                "hbm_ns": self.pad_under_vss_v, "hbm_nd": self.pad_under_vdd_v}


def budgets(plan, ron_scale=1.0):
    """The five zaps of a planned point at ss, 85 C and 1.33 A, item by item.

    The ports are the rails where the straps land, so the rail part runs from Dp's landing through
    the clamp to Dn's.
    """
    if not (isinstance(ron_scale, (int, float)) and math.isfinite(ron_scale) and ron_scale > 0):
        raise PlanError(f"an on-resistance scale of {ron_scale!r} is not a positive number")
    current = clamp_sizing.HBM_PEAK_A
    temp_c = ZAP_CORNER[1]
    found = {}
    for key, diode in zip(("dp", "dn"), blocks(plan)):
        shape = diode.shape
        found[key] = Diode(pad_items(diode),
                      pad_sizing.junction_v(current, shape.area_um2, shape.perimeter_um, temp_c,
                                            JUNCTIONS[diode.kind]),
                      ron_scale * pad_sizing.DIODE_ON_OHM_UM[diode.kind] / shape.tap_facing_edge_um,
                      tap_items(diode, key))
    vdd_side, vss_side = rail_items(plan)
    return Budgets(current, ron_scale, found["dp"], found["dn"], vdd_side, clamp_share_v(plan),
                   vss_side)


def ron_scale_reached(plan, limit_v=clamp_sizing.PAD_LIMIT_V):
    """The largest on-resistance scale at which every zap stays at or below limit_v.

    Each zap is linear in the scale. A point with any zap over the limit
    at scale 1 returns 0.0, so that a search ranks it below every point
    that meets the limit; a rail over the limit gives 0.0 too.
    """
    if not (isinstance(limit_v, (int, float)) and math.isfinite(limit_v) and limit_v > 0):
        raise PlanError(f"a limit of {limit_v!r} V is not a positive number")
    found = budgets(plan)
    if not all(math.isfinite(volts) for volts in found.zaps().values()):
        raise PlanError(f"a zap of the plan is not finite: {found.zaps()}")
    return scale_at_limit(found.pad_over_vdd_v, found.pad_under_vss_v, found.rail_v,
                          found.current_a * found.dp.on_ohms, found.current_a * found.dn.on_ohms, limit_v)


def scale_at_limit(dp_v, dn_v, rail_v, dp_slope_v, dn_slope_v, limit_v):
    """The on-resistance scale at which the first zap reaches limit_v, from Dp's and Dn's parts and the rail.

    PAD over VDD and below VSS are each diode's part, and the zaps against
    the other rail add the rail to them; each diode's part grows by its
    slope for each unit of scale. 0.0 when a zap is over the limit at 1.
    """
    zaps = (dp_v, dp_v + rail_v, rail_v, dn_v, dn_v + rail_v)
    if max(zaps) > limit_v:
        return 0.0
    pairs = ((dp_v, dp_slope_v), (dp_v + rail_v, dp_slope_v), (dn_v, dn_slope_v), (dn_v + rail_v, dn_slope_v))
    return min(1.0 + (limit_v - volts) / slope for volts, slope in pairs)


class Load(NamedTuple):
    name: str
    current_a: float
    capacity_a: float

    @property
    def ratio(self):
        return self.current_a / self.capacity_a if self.capacity_a > 0 else math.inf


def capacity_a(width_nm, layers):
    return sum(clamp_sizing.metal_capacity_a_per_um(layer) for layer in layers) * width_nm / 1000


def diode_loads(diode, key):
    """A diode's stacks, fingers, contacts and straps, each at a finger's share.

    A stack metal carries along its finger what one row of its sparser cuts passes, and an inner
    tap carries one strip's share.
    """
    share = clamp_sizing.HBM_PEAK_A / diode.strips
    tap_share = share if diode.strips > 1 else share / 2
    tap_contact = CONTACTS[diode.kind][1]
    found = [Load(f"{key}_strip_{layer}", share, count * metal_rule.cut_capacity_a(layer))
             for layer, count in diode.strip_cuts.items()]
    rows = {layer: tech.cut_count(diode.length_nm - (2 * diode_strip.END_INSET_NM if layer == tech.MCON else 0),
                                  layer) for layer in diode.strip_cuts}
    for metal, above, below, width in ((tech.MET4, tech.VIA4, tech.VIA3, diode.top_nm),
                                       (tech.MET3, tech.VIA3, tech.VIA2, diode.stack_nm),
                                       (tech.MET2, tech.VIA2, tech.VIA1, diode.stack_nm),
                                       (tech.MET1, tech.VIA1, tech.MCON, diode.finger_nm)):
        found.append(Load(f"{key}_finger_{metal}", share / min(rows[above], rows[below]),
                          capacity_a(width, [metal])))
    for layer, name in ((tap_contact, "tap_licon"), (tech.MCON, "tap_mcon"), (tech.VIA1, "strap_via1"),
                        (tech.VIA2, "strap_via2"), (tech.VIA3, "strap_via3")):
        found.append(Load(f"{key}_{name}", tap_share,
                          diode.tap_cuts[layer] * metal_rule.cut_capacity_a(layer)))
    found.append(Load(f"{key}_tap_straps", tap_share, capacity_a(diode.strap_nm, STRAP_LAYERS)))
    return found


def loads(plan):
    """Every conductor and cut array of the planned zap paths, with its current and capacity.

    The rails, the clamp's VDD strip and the trunks' via3 carry 1.33 A, each
    trunk half. The clamp's array and met3 are today's, left to gasketpad/metal_rule.py.
    """
    current = clamp_sizing.HBM_PEAK_A
    found = [Load("pad_met5", current, capacity_a(PLATE_NM, [tech.MET5]))]
    for key, diode in zip(("dp", "dn"), blocks(plan)):
        found += diode_loads(diode, key)
    found += [Load("vdd_rail", current, capacity_a(RAIL_NM, RAIL_LAYERS)),
              Load("vss_rail", current, capacity_a(RAIL_NM, RAIL_LAYERS))]
    if plan.order == "die_edge":
        found += [Load(f"{rail}_side_rail", current, capacity_a(SIDE_RAIL_NM, RAIL_LAYERS))
                  for rail in ("vdd", "vss")]
    elif plan.order == "short_clamp":
        half = (SLOT_NM - 2 * SLOT_EDGE_NM - GAP_NM) / 2
        found += [Load(f"{rail}_over_inner_band", current, capacity_a(half, RAIL_LAYERS))
                  for rail in ("vdd", "vss")]
    strip_via3 = clamp_parts(plan)[1]
    found += [Load("clamp_strip_via3", current, strip_via3 * metal_rule.cut_capacity_a(tech.VIA3)),
              Load("clamp_trunks", current / 2, capacity_a(plan.trunk_nm, TRUNK_LAYERS)),
              Load("trunk_via3", current, trunk_via3(plan) * metal_rule.cut_capacity_a(tech.VIA3))]
    return found


def over_rule(plan):
    return [load for load in loads(plan) if load.ratio > 1.0]
