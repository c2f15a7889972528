"""The pad cell's trade study: one search over the diodes, the clamp and the slot's order.

Each point is a planned second floorplan (gasketpad/plan.py) judged by its
hand figures at ss and 85 C with 1.33 A and Ctimer 12 % low: the five zaps,
the PAD capacitance by part at the high-capacitance corner, the metal and
cut rule, and the fit under the bond pad. Dp and Dn enter the zaps and the
capacitance separately, so each is judged once per clamp and order and the
pairs are formed from what is left. The study page doc/pad_study.rst is
written by `python3 -m gasketpad.pad_study`.
"""

import argparse
import itertools
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import clamp_sizing, pad_cap, pad_sizing, plan
from .cells import ain
from .primitives import diode_strip

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "doc" / "pad_study.rst"
COMMAND = "python3 -m gasketpad.pad_study"

# the accept rule and the choice
ACCEPT_V = 4.8
SCALE_LIMIT_V = clamp_sizing.PAD_LIMIT_V
ACCEPT_CAP_FF = 285.0
ZAPS = ("hbm_ps", "hbm_pd", "hbm_rail", "hbm_ns", "hbm_nd")
BIAS_NAMES = {"vss": "VSS", "half": "VDD/2", "vdd": "VDD"}

# the grid
STRIPS = tuple(range(4, 25, 2))
LENGTHS_NM = (10000, 15000, 20000, 25000, 30000)
COLUMNS = (3, 4, 5)
TAP_COLUMNS = (2, 3, 4, 5, 6)
ROWS = (10, 14, 20, 24, 28)
TRUNKS_NM = (clamp_sizing.VSS_TRUNK_NM, 2 * clamp_sizing.VSS_TRUNK_NM)


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Side:
    """One primary at its size: its zap, its slope in the on-resistance, its capacitance and room."""
    key: str
    strips: int
    length_nm: int
    columns: int
    tap_columns: int
    zap_v: float
    slope_v: float
    cap_ff: tuple
    width_nm: int
    height_nm: int
    over: tuple


@dataclass(frozen=True)
class Point:
    plan: object
    zaps: dict
    cap_ff: dict
    scale: float
    over: tuple
    fits: bool
    area_um2: float

    @property
    def worst_cap_ff(self):
        return max(self.cap_ff.values())

    @property
    def accepted(self):
        return accepted(self)


def accepted(point):
    """Every zap at or under ACCEPT_V, the PAD capacitance at or under ACCEPT_CAP_FF, no load over the rule, and a fit."""
    figures = list(point.zaps.values()) + list(point.cap_ff.values()) + [point.scale, point.area_um2]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in figures):
        raise StudyError(f"a figure of the point {point.plan} is not a finite number")
    if set(point.zaps) != set(ZAPS) or not point.cap_ff:
        raise StudyError(f"the point {point.plan} lacks a zap or its capacitance")
    return (max(point.zaps.values()) <= ACCEPT_V and point.worst_cap_ff <= ACCEPT_CAP_FF
            and not point.over and point.fits)


def choose(points):
    """Among accepted points, the largest on-resistance scale, then the smallest slot, then the least capacitance.

    Refuses when no point is accepted, naming the nearest points.
    """
    chosen = [point for point in points if accepted(point)]
    if not chosen:
        raise StudyError("no point is accepted; the nearest are:\n" + "\n".join(
            describe(point) for point in nearest(points)))
    return min(chosen, key=lambda point: (-point.scale, point.area_um2, point.worst_cap_ff,
                                          astuple(point.plan)))


def astuple(planned):
    return tuple(getattr(planned, name) for name in planned.__dataclass_fields__)


def shortfall(point):
    """How far a point misses the accept rule, each limit as a share of itself; 0 for an accepted point."""
    return (max(0.0, max(point.zaps.values()) / ACCEPT_V - 1)
            + max(0.0, point.worst_cap_ff / ACCEPT_CAP_FF - 1)
            + sum(max(0.0, load.ratio - 1) for load in point.over) + (0.0 if point.fits else 1.0))


def nearest(points, count=5):
    """The points that miss the accept rule by least, each plan once."""
    unique = {astuple(point.plan): point for point in points}
    return sorted(unique.values(), key=lambda point: (shortfall(point), astuple(point.plan)))[:count]


def describe(point):
    zaps = ", ".join(f"{name} {point.zaps[name]:.2f} V" for name in ZAPS)
    over = ", ".join(f"{load.name} {load.ratio:.2f}" for load in point.over) or "none"
    return (f"{label(point.plan)}: {zaps}, PAD {point.worst_cap_ff:.1f} fF, scale {point.scale:.3f}, "
            f"over the rule: {over}, fits {point.fits}, area {point.area_um2:.0f} um2")


def label(planned):
    return (f"Dp {planned.dp_strips} x {planned.dp_length_nm / 1000:g} um at {planned.dp_columns} columns"
            f" (taps {planned.dp_tap_columns}), Dn {planned.dn_strips} x {planned.dn_length_nm / 1000:g} um"
            f" at {planned.dn_columns} columns (taps {planned.dn_tap_columns}), clamp {planned.clamp_rows}"
            f" rows, trunks {planned.trunk_nm / 1000:g} um, {planned.order}")


# the clamp and the slot's order

REFERENCE = {"dp": (8, 10000, 4, 5), "dn": (8, 10000, 3, 5)}


def planned(dp, dn, rows, trunk_nm, order):
    return plan.Plan(*dp[:3], *dn[:3], dp[3], dn[3], rows, trunk_nm, order)


@dataclass(frozen=True)
class Config:
    rows: int
    trunk_nm: int
    order: str
    rail_v: float
    over: tuple
    core_run_um: float
    area_um2: float
    rows_hold: dict


def rows_hold(rows):
    """The glitch, power-up, leakage and timer rows at a row count, from today's clamp.

    The clamp's off and subthreshold currents grow with its width, and the
    glitch's floor (the gate's voltage over Rtimer) with Rtimer's
    conductance, so the sign-off run's figures times the width's ratio,
    plus Rtimer's for the glitch, bound them. The timer constant is
    clamp_sizing.timer's for the larger Ctimer, at the low corners.
    """
    today = clamp_sizing.clamp()
    size = plan.clamp_size(rows)
    timer_size = clamp_sizing.timer(size, plan.ctimer_pf(rows))
    width = size.width_um / today.width_um
    conductance = clamp_sizing.timer().rtimer_ohms["low"] / timer_size.rtimer_ohms["low"]
    return {"leak_vdd": SIGNOFF_FIGURES["leak_vdd"] * width,
            "powerup_clamp": SIGNOFF_FIGURES["powerup_clamp"] * width,
            "glitch_clamp": SIGNOFF_FIGURES["glitch_clamp"] * (width + conductance),
            "timer at low R and C": timer_size.constant_us["low"]}


# the worst figures of the clamp's rows in the sign-off run of the CI at f4a42d0
SIGNOFF_FIGURES = {"leak_vdd": 0.0955, "powerup_clamp": 0.1674, "glitch_clamp": 0.0499}
ROW_UNITS = {"leak_vdd": "uA", "powerup_clamp": "uA", "glitch_clamp": "mA", "timer at low R and C": "us"}
ROW_LIMITS = {"leak_vdd": ("max", 1.0), "powerup_clamp": ("max", 10.0),
              "glitch_clamp": ("max", 1.0), "timer at low R and C": ("min", clamp_sizing.TIMER_LIMIT_US)}


def configs(rows=ROWS, trunks=TRUNKS_NM, orders=plan.ORDERS):
    found = []
    for count, trunk, order in itertools.product(rows, trunks, orders):
        reference = planned(REFERENCE["dp"], REFERENCE["dn"], count, trunk, order)
        rail = plan.budgets(reference).rail_v
        over = tuple(load for load in plan.over_rule(reference) if not load.name.startswith(("dp_", "dn_")))
        found.append(Config(count, trunk, order, rail, over, plan.core_run_um(reference),
                            plan.slot_area_um2(reference), rows_hold(count)))
    return found


# each primary at its sizes

def block_terms(key, block, planned_point):
    """The capacitance terms of a planned block (pad_cap.PlannedBlock) from its arithmetic.

    Each strip's met4 is centred on it and each strap on its tap, so a
    strip's met4 lies over the straps on both its sides where the two
    reach past half the pitch.
    """
    width = pad_sizing.strip_width_nm(getattr(planned_point, f"{key}_columns"))
    tap = diode_strip.TAP_NM + (getattr(planned_point, f"{key}_tap_columns") - 1) * pad_sizing.CONTACT_PITCH_NM
    pitch = tap + width + 2 * diode_strip.SPACING_NM
    length_um = block.length_nm / 1000
    reach_nm = max(0, (block.top_nm + block.strap_nm - pitch) / 2)
    met4_over = 2 * block.strips * reach_nm * length_um / 1000
    net = "VDD" if block.kind == "p" else "VSS"
    straps = plan.strap_area_under_pad_um2(planned_point)[net]
    strap_um = (block.strips + 1) * (block.length_nm + block.strap_in_block_nm) / 1000
    return pad_cap.PlannedBlock(
        name="Dp" if key == "dp" else "Dn", net=net, edge_um=block.shape.tap_facing_edge_um,
        section=pad_cap.planned_section(width, tap),
        stack_gap_um=(pitch - block.strap_nm - block.stack_nm) / 2 / 1000,
        met4_over_strap_um2=met4_over, strap_edge_um=(2 * 2 * block.strips * length_um if reach_nm else 0.0),
        plate_over_strap_um2=max(straps - met4_over, 0.0), plate_strap_edge_um=2 * strap_um,
        met4_um2=block.strips * block.top_nm * length_um / 1000)


def block_ff(terms, tables):
    """A block's metal parts less the plate's area that it covers, fF: its share of the PAD parts."""
    parts = pad_cap.planned_parts([terms], 0.0, [pad_cap.Part("kept", "CORE", "VSS", 0.0)], tables)
    return sum(part.ff for part in parts if part.side == "PAD") - pad_cap.plate_ff(tables)


def sides(key, tables, strips=STRIPS, lengths=LENGTHS_NM, columns=COLUMNS, taps=TAP_COLUMNS, refused=None):
    """Every size of one primary that the plan can draw, judged against the reference other side and clamp.

    A size that the plan refuses is counted in `refused` by the first words of its reason.
    """
    found = []
    other = "dn" if key == "dp" else "dp"
    for size in itertools.product(strips, lengths, columns, taps):
        sizes = {key: size, other: REFERENCE[other]}
        try:
            point = planned(sizes["dp"], sizes["dn"], ROWS[0], TRUNKS_NM[0], plan.ORDERS[0])
            block = plan.block(point, key)
            budget = plan.budgets(point)
        except plan.PlanError as problem:
            if refused is not None:
                refused[refusal(str(problem))] += 1
            continue
        if key == "dp":
            zap_v, slope_v = budget.pad_over_vdd_v, budget.current_a * budget.dp.on_ohms
        else:
            zap_v, slope_v = budget.pad_under_vss_v, budget.current_a * budget.dn.on_ohms
        metal = block_ff(block_terms(key, block, point), tables)
        shape = (block.shape.area_um2, block.shape.perimeter_um)
        caps = [pad_cap.junction_at(block.kind, shape, pad_v) + metal
                for pad_v in pad_cap.bias_volts().values()]
        over = tuple(load for load in plan.over_rule(point) if load.name.startswith(key + "_"))
        found.append(Side(key, *size, zap_v, slope_v, tuple(caps), block.outer_width_nm,
                          block.outer_height_nm, over))
    return found


def refusal(reason):
    """A plan's refusal with its figures as N, so that equal reasons count together."""
    return re.sub(r"\d+(\.\d+)?", "N", reason)


def fixed_ff(config, pad_cell_parts, junctions, tables):
    """What every point of a clamp and order pays whatever its primaries: the plate, Riso's PAD head and CORE."""
    kept = [part for part in pad_cell_parts if part.side == "CORE" and part.name != "CORE's run"]
    head = sum(part.ff for part in pad_cell_parts if part.name == "Riso's PAD head")
    core = sum(part.ff for part in kept) + pad_cap.core_run_af_per_um(tables) * config.core_run_um / 1000
    riso = pad_sizing.riso_ohms("high")
    return tuple(pad_cap.plate_ff(tables) + head
                 + pad_sizing.through(pad_cap.secondaries_ff(junctions, pad_v) + core, riso)
                 for pad_v in pad_cap.bias_volts().values())


def front(items, better):
    """The items that no other item beats in every way that `better` lists (smaller is better), in sorted order.

    Items are taken in the order of their keys, so an item can be beaten
    only by one taken before it, and one that is beaten is beaten by an
    item already kept.
    """
    kept = []
    for item in sorted(items, key=better):
        keys = better(item)
        if not any(all(k_old <= k_new for k_old, k_new in zip(old, keys)) for old, _ in kept):
            kept.append((keys, item))
    return [item for _, item in kept]


def fit(dp, dn):
    """Both ringed blocks side by side under the plate, as plan.fits puts them."""
    return (dp.width_nm + pad_sizing.PRIMARY_GAP_NM + dn.width_nm <= plan.PLATE_NM
            and max(dp.height_nm, dn.height_nm) <= plan.PLATE_NM)


def scale_reached(rail_v, dp, dn):
    """The largest on-resistance scale at which every zap stays at or below SCALE_LIMIT_V; 0 if one is over at 1."""
    return plan.scale_at_limit(dp.zap_v, dn.zap_v, rail_v, dp.slope_v, dn.slope_v, SCALE_LIMIT_V)


def kept_sides(options, config):
    """The sizes of one primary worth pairing at a clamp and order: those that no other beats.

    Sides that meet the zap, the metal rule and the plate's height come
    first; where none does, all of them stay, so that the nearest points
    can still be named.
    """
    good = [side for side in options if not side.over and side.zap_v + config.rail_v <= ACCEPT_V
            and side.height_nm <= plan.PLATE_NM]
    return front(good or options, lambda side: (
        max(side.cap_ff), -(SCALE_LIMIT_V - config.rail_v - side.zap_v) / side.slope_v,
        side.width_nm, side.height_nm, side.zap_v))


def point_of(config, dp, dn, fixed):
    point_plan = plan.Plan(dp.strips, dp.length_nm, dp.columns, dn.strips, dn.length_nm, dn.columns,
                           dp.tap_columns, dn.tap_columns, config.rows, config.trunk_nm, config.order)
    zaps = {"hbm_pd": dp.zap_v, "hbm_rail": config.rail_v, "hbm_ps": dp.zap_v + config.rail_v,
            "hbm_ns": dn.zap_v, "hbm_nd": dn.zap_v + config.rail_v}
    caps = {bias: dp.cap_ff[index] + dn.cap_ff[index] + fixed[index]
            for index, bias in enumerate(pad_cap.BIASES)}
    return Point(point_plan, zaps, caps, scale_reached(config.rail_v, dp, dn),
                 dp.over + dn.over + config.over, fit(dp, dn), config.area_um2)


@dataclass(frozen=True)
class Result:
    configs: list
    front: list
    nearest: list
    chosen: object


def search(config_list, dp_sides, dn_sides, pad_cell_parts, junctions, tables, keep=5):
    """Every clamp and order with the pairs of its kept sides: the front of PAD capacitance against scale, and the choice.

    The front holds, for each clamp and order, the points that meet every
    zap, the metal rule and the fit and that no other such point beats in
    both capacitance and scale. `chosen` is choose() over the front, or
    None when no point is accepted; `nearest` holds the points that miss
    the accept rule by least.
    """
    front_points, near = [], []
    for config in config_list:
        fixed = fixed_ff(config, pad_cell_parts, junctions, tables)
        meeting, missing = [], []
        for dp, dn in itertools.product(kept_sides(dp_sides, config), kept_sides(dn_sides, config)):
            cap = max(dp.cap_ff[index] + dn.cap_ff[index] + fixed[index] for index in range(3))
            zap = max(dp.zap_v, dn.zap_v) + config.rail_v
            fits = fit(dp, dn)
            over = len(dp.over) + len(dn.over) + len(config.over)
            if zap <= ACCEPT_V and fits and not over:
                meeting.append((cap, -scale_reached(config.rail_v, dp, dn), dp, dn))
            else:
                missing.append((max(0.0, zap / ACCEPT_V - 1) + max(0.0, cap / ACCEPT_CAP_FF - 1)
                                + over + (0.0 if fits else 1.0), dp, dn))
        meeting.sort(key=lambda item: item[:2])
        best_scale = math.inf
        for cap, scale, dp, dn in meeting:
            if scale < best_scale:
                front_points.append(point_of(config, dp, dn, fixed))
                best_scale = scale
        missing.sort(key=lambda item: item[0])
        near = nearest(near + [point_of(config, dp, dn, fixed) for _, dp, dn in missing[:keep]]
                       + front_points, keep)
    chosen = None
    if any(accepted(point) for point in front_points):
        chosen = choose(front_points)
    return Result(config_list, front_points, near, chosen)


# the study page

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def budget_rows(budget):
    """Each zap's items at the point, Ohm and V, with the rail at Ctimer following the rows."""
    rows = []
    for side, diode in (("Dp", budget.dp), ("Dn", budget.dn)):
        groups = (diode.pad_side, diode.tap_side)
        for group in groups:
            for name, ohms in group.items():
                rows.append([f"{side}, {name}", f"{ohms:.4f} Ohm", f"{ohms * budget.current_a:.3f} V"])
        junction, on = diode.junction_v, diode.on_ohms
        rows.append([f"{side}, on-resistance over its edge", f"{on:.4f} Ohm", f"{on * budget.current_a:.3f} V"])
        rows.append([f"{side}, junction", "", f"{junction:.3f} V"])
    for name, ohms in list(budget.vdd_side.items()) + list(budget.vss_side.items()):
        rows.append([f"rail, {name}", f"{ohms:.4f} Ohm", f"{ohms * budget.current_a:.3f} V"])
    rows.append(["rail, the clamp with Ctimer following its rows", "", f"{budget.clamp_v:.3f} V"])
    return rows


def point_parts(point, pad_cell_parts, tables):
    blocks = [block_terms(key, block, point.plan)
              for key, block in zip(("dp", "dn"), plan.blocks(point.plan))]
    return pad_cap.planned_parts(blocks, plan.core_run_um(point.plan), pad_cell_parts, tables)


def held_rows(point, config):
    """The specification's rows that the point's hand figures meet and miss."""
    limit = clamp_sizing.PAD_LIMIT_V
    rows = []
    for name, zap in (("hbm_ps_pad", "hbm_ps"), ("hbm_pd_pad", "hbm_pd"), ("hbm_rail", "hbm_rail"),
                      ("hbm_ns_pad", "hbm_ns"), ("hbm_nd_pad", "hbm_nd")):
        volts = point.zaps[zap]
        rows.append([name, f"{volts:.2f} V", f"at most {limit:.1f} V", "met" if volts <= limit else "missed"])
    for name in ("hbm_ps_pad_ron2x", "hbm_nd_pad_ron2x"):
        rows.append([name, f"on-resistance scale {point.scale:.2f} reached",
                     f"{limit:.1f} V at scale 2", "met" if point.scale >= 2 else "missed"])
    cap = point.worst_cap_ff
    rows.append(["pad_cap_top", f"{cap:.1f} fF", "at most 300 fF (285 fF for the hand figure)",
                 "met" if cap <= ACCEPT_CAP_FF else "missed"])
    rows.append(["slot_area (a stretch row)", f"{point.area_um2:.0f} um2", "at most 15000 um2",
                 "met" if point.area_um2 <= 15000 else "missed"])
    for name, value in config.rows_hold.items():
        sense, bound = ROW_LIMITS[name]
        unit = ROW_UNITS[name]
        met = value <= bound if sense == "max" else value >= bound
        rows.append([name, f"{value:.4g} {unit}", f"{'at most' if sense == 'max' else 'at least'} {bound:g} {unit}",
                     "met" if met else "missed"])
    return rows


def binding(points):
    """The limit that the nearest points miss most often."""
    counts = {"a zap over 4.8 V": 0, "the PAD capacitance over 285 fF": 0, "the metal rule": 0,
              "the fit under the pad": 0}
    for point in points:
        counts["a zap over 4.8 V"] += max(point.zaps.values()) > ACCEPT_V
        counts["the PAD capacitance over 285 fF"] += point.worst_cap_ff > ACCEPT_CAP_FF
        counts["the metal rule"] += bool(point.over)
        counts["the fit under the pad"] += not point.fits
    return max(counts, key=counts.get)


def commit(root=ROOT):
    """The short hash of the checked-out commit, read from the repository's files."""
    git = root / ".git"
    try:
        head = (git / "HEAD").read_text().strip()
        if head.startswith("ref: "):
            ref = head[5:]
            loose = git / ref
            if loose.is_file():
                head = loose.read_text().strip()
            else:
                packed = (git / "packed-refs").read_text().splitlines()
                head = next(line.split()[0] for line in packed if line.endswith(" " + ref))
    except (OSError, StopIteration):
        raise StudyError(f"the study page needs the commit it was made at, and {git} gave none") from None
    if len(head) < 7 or any(char not in "0123456789abcdef" for char in head):
        raise StudyError(f"the commit {head!r} read from {git} is no hash")
    return head[:7]


def today_rows(slot_figures, slot_cap_ff):
    """The first floorplan's hand figures on the drawn slot, for the page's comparison."""
    budget, negative = slot_figures
    return [["hbm_ps", f"{budget.pad_v:.2f} V"], ["hbm_pd", f"{budget.pad_over_vdd_v:.2f} V"],
            ["hbm_rail", f"{budget.rail_v:.2f} V"], ["hbm_ns", f"{negative.pad_under_vss_v:.2f} V"],
            ["hbm_nd", f"{negative.pad_under_vdd_v:.2f} V"], ["PAD capacitance", f"{slot_cap_ff:.1f} fF"]]


def reach_lines(points):
    """What the front reaches against the accept rule's PAD capacitance, as a paragraph."""
    if not points:
        return ["No point meets every zap at 4.8 V, the metal rule and the fit, whatever its capacitance.", ""]
    least = min(points, key=lambda item: item.worst_cap_ff)
    text = (f"Of the points that meet every zap at {ACCEPT_V} V, the metal rule and the fit, the least PAD "
            f"capacitance is {least.worst_cap_ff:.1f} fF, against {ACCEPT_CAP_FF:g} fF, at an on-resistance "
            f"scale of {least.scale:.2f}.")
    twice = [item for item in points if item.scale >= 2]
    if twice:
        best = min(twice, key=lambda item: item.worst_cap_ff)
        text += (f" Those that also reach twice the on-resistance at {SCALE_LIMIT_V} V start at "
                 f"{best.worst_cap_ff:.1f} fF.")
    if least.worst_cap_ff > ACCEPT_CAP_FF:
        text += (" So on this floorplan pad_cap_top does not close in the hand figures together with the zaps, and the "
                 "twice-on-resistance rows close only further from it.")
    return [text, ""]


def front_table(points):
    rows = [[item.plan.order, str(item.plan.clamp_rows), f"{item.plan.trunk_nm / 1000:g} um",
             f"{item.plan.dp_strips} x {item.plan.dp_length_nm / 1000:g}, "
             f"{item.plan.dp_columns}/{item.plan.dp_tap_columns}",
             f"{item.plan.dn_strips} x {item.plan.dn_length_nm / 1000:g}, "
             f"{item.plan.dn_columns}/{item.plan.dn_tap_columns}",
             f"{item.worst_cap_ff:.1f}", f"{item.scale:.2f}", f"{item.zaps['hbm_ps']:.2f}",
             f"{item.zaps['hbm_nd']:.2f}", f"{item.area_um2:.0f}"] for item in points]
    return table(["order", "rows", "trunk", "Dp (strips x um, columns/tap columns)", "Dn", "PAD fF",
                  "scale", "hbm_ps V", "hbm_nd V", "area um2"], rows, (11, 5, 6, 20, 20, 8, 7, 8, 8, 7))


def page(result, pad_cell_parts, junctions, tables, made_at, today, refused):
    lines = ["The pad cell's trade study", "==========================", "",
             f"This page is generated by ``{COMMAND}`` at commit {made_at}. It searches the second",
             "floorplan of the pad cell and the clamp (the diodes wholly under the bond pad, a via stack on",
             "every strip, the tap sides on stacked straps straight to the rails, nothing else under the",
             "pad) over Dp's and Dn's strip count, strip length and contact columns, the tap fingers'",
             "contact columns, the clamp's rows and trunk width, and the slot's order. Ctimer follows the",
             "clamp's rows, so the coupling stays at today's.", "",
             "A point is accepted when, at ss and 85 C with 1.33 A and Ctimer 12 % low, every zap stays at",
             f"or below {ACCEPT_V} V in the hand figures at the fitted on-resistance, the PAD capacitance by part stays at",
             f"or below {ACCEPT_CAP_FF:g} fF at ss and 85 C, every conductor and cut array meets the metal and",
             "cut rule, and both blocks fit under the plate. Among accepted points the study takes the",
             f"largest on-resistance scale at which every zap stays at or below {SCALE_LIMIT_V} V, then the",
             "smallest slot.", ""]
    grid = [["Dp and Dn strips", ", ".join(str(value) for value in STRIPS)],
            ["strip length", ", ".join(f"{value / 1000:g} um" for value in LENGTHS_NM)],
            ["strip contact columns", ", ".join(str(value) for value in COLUMNS)],
            ["tap contact columns", ", ".join(str(value) for value in TAP_COLUMNS)],
            ["clamp rows", ", ".join(str(value) for value in ROWS)],
            ["trunk width", ", ".join(f"{value / 1000:g} um" for value in TRUNKS_NM)],
            ["order", ", ".join(plan.ORDERS)]]
    lines += ["The grid", "--------", "", table(["variable", "values"], grid, (30, 70))]
    if refused:
        lines += ["Sizes of one primary that the plan cannot draw are left out of the search:", "",
                  table(["reason", "sizes"], [[reason, str(count)] for reason, count in sorted(refused.items())],
                        (80, 20))]

    chosen = result.chosen
    point = chosen or (result.nearest[0] if result.nearest else None)
    lines += ["The result", "----------", ""]
    if chosen:
        lines += [f"The chosen point is {label(chosen.plan)}.", ""]
    else:
        lines += ["No point is accepted. The limit that the nearest points miss most often is "
                  f"{binding(result.nearest)}. The nearest points are:", ""]
        lines.append(table(["point", "hbm_ps", "hbm_nd", "PAD capacitance", "scale", "over the rule"],
                           [[label(near.plan), f"{near.zaps['hbm_ps']:.2f} V", f"{near.zaps['hbm_nd']:.2f} V",
                             f"{near.worst_cap_ff:.1f} fF", f"{near.scale:.2f}",
                             ", ".join(f"{load.name} {load.ratio:.2f}" for load in near.over) or "none"]
                            for near in result.nearest], (40, 10, 10, 12, 8, 20)))
        lines += reach_lines(result.front)
        lines += [f"The figures below are those of the nearest point, {label(point.plan)}.", ""]
    config = next(config for config in result.configs if (config.rows, config.trunk_nm, config.order)
                  == (point.plan.clamp_rows, point.plan.trunk_nm, point.plan.order))
    lines += ["Its hand figures against the specification's rows, with the first floorplan's hand figures",
              "on the drawn slot beside them:", "",
              table(["row", "hand figure", "limit", "the hand figure"], held_rows(point, config), (25, 30, 30, 15)),
              table(["first floorplan", "hand figure"], today, (40, 60))]
    budget = plan.budgets(point.plan)
    lines += ["Its zap budget, item by item, at 1.33 A:", "",
              table(["item", "resistance", "drop"], budget_rows(budget), (60, 20, 20))]
    parts = point_parts(point, pad_cell_parts, tables)
    junction_parts = pad_cap.planned_junctions(plan.block(point.plan, "dp").shape,
                                               plan.block(point.plan, "dn").shape,
                                               ain.pad_cell())
    totals = pad_cap.capacitance_ff(parts, junction_parts)
    lines += ["Its PAD capacitance by part at ss and 85 C (CORE's parts are seen through Riso):", "",
              table(["part", "side", "far net", "fF"],
                    [[part.name, part.side, part.net, f"{part.ff:.2f}"] for part in parts], (50, 15, 15, 20)),
              "With the junctions at each PAD bias the totals are " + ", ".join(
                  f"{value:.1f} fF with PAD at {BIAS_NAMES[bias]}" for bias, value in totals.items()) + ".", ""]

    lines += ["The front", "---------", "",
              "The points that meet every zap at 4.8 V, the metal rule and the fit, and that no other such",
              "point beats in both PAD capacitance and on-resistance scale, over every clamp and order:", ""]
    overall = front(result.front, lambda item: (item.worst_cap_ff, -item.scale))
    lines.append(front_table(overall))
    lines += ["The least PAD capacitance of such a point in each order:", ""]
    least = [min((item for item in result.front if item.plan.order == order),
                 key=lambda item: (item.worst_cap_ff, -item.scale), default=None) for order in plan.ORDERS]
    lines.append(front_table([item for item in least if item]))

    lines += ["The clamps and orders", "---------------------", "",
              "The rail share with Ctimer following the rows, the clamp's and rails' loads over the rule,",
              "CORE's run, the area, and the clamp's other rows scaled from the sign-off run's figures:", ""]
    rows = [[config.order, str(config.rows), f"{config.trunk_nm / 1000:g} um", f"{config.rail_v:.3f} V",
             ", ".join(f"{load.name} {load.ratio:.2f}" for load in config.over) or "none",
             f"{config.core_run_um:.1f} um", f"{config.area_um2:.0f}",
             f"{config.rows_hold['timer at low R and C']:.2f} us"] for config in result.configs]
    lines.append(table(["order", "rows", "trunk", "rail share", "over the rule", "CORE's run", "area um2",
                        "timer at low R and C"], rows, (12, 6, 8, 10, 24, 10, 10, 10)))
    return "\n".join(lines)


def run(path=PAGE):
    """The whole search; writes the page and returns the result."""
    from . import slot_budget
    from .cells import ain_top

    tables = pad_cap.read_tables()
    pad_cell = ain.pad_cell()
    cell_parts = pad_cap.drawn_parts(pad_cell)
    junctions = pad_cap.drawn_junctions(pad_cell)
    config_list = configs()
    refused = Counter()
    result = search(config_list, sides("dp", tables, refused=refused), sides("dn", tables, refused=refused),
                    cell_parts, junctions, tables)
    slot = ain_top.slot(pad_cell)
    budget = slot_budget.zap_budget(slot)
    slot_cap = max(pad_cap.capacitance_ff(pad_cap.drawn_parts(pad_cell, slot), junctions).values())
    today = today_rows((budget, slot_budget.negative_budget(slot, budget)), slot_cap)
    Path(path).write_text(page(result, cell_parts, junctions, tables, commit(), today, refused))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="the pad cell's trade study")
    parser.add_argument("--page", default=str(PAGE))
    options = parser.parse_args(argv)
    result = run(options.page)
    if result.chosen is None:
        print("no point is accepted; the nearest are:", file=sys.stderr)
        for point in result.nearest:
            print(describe(point), file=sys.stderr)
        return 1
    print(describe(result.chosen))
    return 0


if __name__ == "__main__":
    sys.exit(main())
