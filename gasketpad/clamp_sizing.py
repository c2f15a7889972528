"""Hand analysis of the rail clamp: its fingers, gate coupling, current and timer.

Equations and the primitives' geometry only; the budgets that read the drawn
slot are in gasketpad/slot_budget.py.
"""

import math
from dataclasses import dataclass

from . import tech
from .magic import block_spans
from .primitives import clamp_nmos, guard_ring, poly_resistor

# HBM stress
HBM_KV = 2.0
HBM_OHMS = 1500.0
HBM_PEAK_A = HBM_KV * 1e3 / HBM_OHMS

# zap budgets at ss and 85 C against the PAD and VDD limits, and the
# clamp's share of the PAD to VSS budget: what is left after Dp's drop and
# the path (zap_budget)
PAD_LIMIT_V = 5.0
RAIL_LIMIT_V = 5.0
CLAMP_SHARE_V = 2.05

# timer capacitor, cap_mim_m3_1 with cap_mim_m3_2 stacked on it, large
# enough that the clamp carries the zap at its share with the gate coupled
# from VDD, and its spread at the kit's capacitor corners (a 30 um plate is
# 11.6 % low and 12.2 % high there)
CTIMER_PF = 32.0
CTIMER_SPREAD = 0.12

# timer resistor, res_xhigh_po of 0.69 um, and its time constant at the
# low-resistor, low-capacitor corner, with a margin for the hand model
RTIMER_KIND = "xhigh"
RTIMER_WIDTH_NM = 690
RTIMER_SEGMENT_MAX_NM = 20000
TIMER_LIMIT_US = 1.0
TIMER_MARGIN = 1.2
# res_xhigh_po temperature coefficients of the kit's model at its nominal
# sheet (tc1 = -1.47e-3 - 5e-7 rs), about 25 C; the hottest corner has the
# lowest resistance
RTIMER_TC1 = -1.47e-3 - 5e-7 * 2000.0
RTIMER_TC2 = 2.7e-6
RTIMER_TNOM_C = 25.0
# low-resistor corners of the specification, with their temperatures
TIMER_CORNERS = (("low", 85.0), ("low", -40.0))

# gate capacitance of nfet_01v8 in the kit's model bin for 0.18 um by 7 um and
# wider: overlap (cgdo, cgso) and outer fringe (cf) per m of width on each
# side, and the length cut (dlc) of the capacitance model on each side
OVERLAP_F_PER_M = 2.449068e-10 + 1.4067e-12
CAPACITANCE_LENGTH_CUT_NM = 9.879
# share of the channel charge that follows the source in saturation
SATURATION_CHANNEL_SHARE = 2.0 / 3.0

# wiring allowances of gp_clamp_fet outside its strips, Ohm, from the VSS
# rail to the source sheets and from the met3 plate to the drain buses; the
# source's is set so that the hand current over the extracted cell's is the
# hand model's own error against the kit (8 rows of 96 fingers at 2.05 V and
# 1.66 V, ss and 85 C: 1.496 A hand at 0.08 Ohm against 1.254 A extracted,
# in the kit's shorter bin, which the probes took before they ran in the kit's mode)
SOURCE_WIRING_OHMS = 0.12
DRAIN_WIRING_OHMS = 0.03
# Both allowances hold for the array that they were last checked on, 10 rows
# of 84 fingers with 6 um VSS trunks. Any other array moves the source
# allowance by the change in its source sheets and trunks, and the zap budget
# moves the drain allowance by the change in its drain plate.
FITTED_ROWS = 10
FITTED_FINGERS_PER_ROW = 84
FITTED_TRUNK_NM = 6000

# VSS trunks of gp_clamp_fet, met2 and met3 on both sides of the ring
VSS_TRUNK_NM = 6000

# margin on the hand current for its error against the kit model in the
# kit's own mode (4.8 % at ss, 85 C at the sizing bias), for the kit's
# weaker bin just under the drawn 0.18 um (BIN_DERATING), and for wiring
# beyond the allowances (2 %)
BIN_DERATING = 1.065
WIRING_MARGIN = 1.02
MODEL_MARGIN = 1.14
# a length in the kit's bin of nfet_01v8 below 0.18 um, where the kit's mode
# and the plain mode agree
SHORTER_BIN_L_NM = 179

# the 1.8 V NMOS for hand analysis at 27 C
OXIDE_NM = 4.15
EPS_OX = 3.9 * 8.854e-12
VTH_V = 0.45
VTH_TEMPCO = -0.7e-3
MOBILITY = 0.025
MOBILITY_EXPONENT = -1.5
VSAT = 8.0e4
VSAT_TEMPCO = -5.0e-4

# the kit's corner files shift these parameters of nfet_01v8
PROCESS = {
    "tt": {"vth": 0.0, "mobility": 1.0, "vsat": 1.0},
    "ss": {"vth": 0.015, "mobility": 0.98, "vsat": 0.90},
    "ff": {"vth": -0.015, "mobility": 1.02, "vsat": 1.10},
}

# clamp fingers, and the slot with room beside each row for the gate trunks,
# the guard ring and the VSS trunks
FINGER_W_NM = 7000
FINGER_L_NM = 180
SLOT_WIDTH_NM = 75000
ARRAY_MARGIN_NM = 10000

# slow corners of the specification, where the clamp is weakest
SIZING_CORNERS = (("ss", 85.0), ("ss", -40.0))

# the far finger's gate may lag its pad by a tenth of the fastest HBM rise
HBM_RISE_NS = 2.0
GATE_TAU_LIMIT_NS = 0.1 * HBM_RISE_NS

# HBM current density in metal, A per um2 of cross-section, from the common
# rule of thumb of 20 um of 0.845 um thick metal for a 2 kV zap
METAL_HBM_A_PER_UM2 = HBM_PEAK_A / (20.0 * tech.THICKNESS_UM[tech.MET3])


def oxide_capacitance():
    """Gate oxide capacitance, F per m2."""
    return EPS_OX / (OXIDE_NM * 1e-9)


def threshold(temp_c, process):
    if process not in PROCESS:
        raise ValueError(f"unknown process corner {process!r}")
    return VTH_V + PROCESS[process]["vth"] + VTH_TEMPCO * (temp_c - 27.0)


def drain_current_per_um(vgs, temp_c=27.0, process="tt", length_um=FINGER_L_NM / 1000):
    """Saturated drain current per um of width, A, velocity-saturated square law.

    Id/W = vsat Cox (Vgs - Vth)^2 / (Vgs - Vth + Ec L), with Ec = 2 vsat / mu.
    """
    vth = threshold(temp_c, process)
    shift = PROCESS[process]
    kelvin = temp_c + 273.15
    mobility = MOBILITY * shift["mobility"] * (kelvin / 300.15) ** MOBILITY_EXPONENT
    vsat = VSAT * shift["vsat"] * (1.0 + VSAT_TEMPCO * (temp_c - 27.0))
    overdrive = vgs - vth
    if overdrive <= 0:
        return 0.0
    field_length = 2.0 * vsat / mobility * length_um * 1e-6
    per_metre = vsat * oxide_capacitance() * overdrive ** 2 / (overdrive + field_length)
    return per_metre * 1e-6


@dataclass(frozen=True)
class GateLoad:
    drain_pf: float
    source_pf: float


def gate_load(width_um, length_nm=FINGER_L_NM):
    """Gate capacitance of the drawn clamp in saturation, to its drain and its source.

    The drain side holds only the overlap. The source side holds the overlap
    and the source's share of the channel under the oxide.
    """
    overlap_pf = OVERLAP_F_PER_M * width_um * 1e-6 * 1e12
    channel_um = (length_nm - 2 * CAPACITANCE_LENGTH_CUT_NM) / 1000
    channel_pf = oxide_capacitance() * width_um * channel_um * 1e-12 * 1e12
    return GateLoad(overlap_pf, overlap_pf + SATURATION_CHANNEL_SHARE * channel_pf)


def coupling(ctimer_pf, width_um, length_nm=FINGER_L_NM):
    """Share of a VDD step that reaches the clamp gate with the clamp in saturation.

    Ctimer and the gate-to-drain capacitance both tie the gate to VDD, so
    both lift it; the source side holds it to VSS.
    """
    load = gate_load(width_um, length_nm)
    lifting = ctimer_pf + load.drain_pf
    return lifting / (lifting + load.source_pf)


def timer_capacitors(ctimer_pf=None):
    """Ctimer at both ends of its spread, today's Ctimer by default."""
    ctimer_pf = CTIMER_PF if ctimer_pf is None else ctimer_pf
    return [ctimer_pf * (1.0 - CTIMER_SPREAD), ctimer_pf * (1.0 + CTIMER_SPREAD)]


def weakest_coupling(width_um, length_nm=FINGER_L_NM, capacitors=None):
    return min(coupling(ctimer, width_um, length_nm) for ctimer in capacitors or timer_capacitors())


def ctimer_for_coupling(coupling_value, width_um, length_nm=FINGER_L_NM):
    """Nominal Ctimer, pF, whose low end of the spread couples the given share onto this clamp's gate."""
    if not 0 < coupling_value < 1:
        raise SizingError(f"a coupling of {coupling_value} is not between 0 and 1")
    load = gate_load(width_um, length_nm)
    low_pf = coupling_value / (1 - coupling_value) * load.source_pf - load.drain_pf
    if not low_pf > 0:
        raise SizingError(f"the gate's own drain side couples more than {coupling_value}")
    return low_pf / (1.0 - CTIMER_SPREAD)


def weakest_corner(vgs, corners):
    """The corner, (process, temp_c), with the least drain current per um at vgs."""
    if not corners:
        raise ValueError("no corner to size the clamp at")
    return min(corners, key=lambda corner: drain_current_per_um(vgs, corner[1], corner[0]))


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Clamp:
    vds: float
    vgs: float
    coupling_low: float
    current_per_um: float
    width_needed_um: float
    rows: int
    fingers_per_row: int
    finger_w_nm: int
    finger_l_nm: int
    process: str = "ss"
    temp_c: float = 85.0
    trunk_nm: int = VSS_TRUNK_NM

    @property
    def fingers(self):
        return self.rows * self.fingers_per_row

    @property
    def width_um(self):
        return self.fingers * self.finger_w_nm / 1000

    @property
    def drain_strips(self):
        return self.rows * self.fingers_per_row // 2

    @property
    def strip_current_a(self):
        return HBM_PEAK_A / self.drain_strips

    @property
    def bus_current_a(self):
        """Current into one drain bus, which serves two half rows."""
        return 2 * HBM_PEAK_A / self.rows


def metal_capacity_a_per_um(layer):
    return METAL_HBM_A_PER_UM2 * tech.THICKNESS_UM[layer]


def finger_pitch_nm(length_nm=FINGER_L_NM):
    return length_nm + clamp_nmos.SD_NM


@dataclass(frozen=True)
class ClampPath:
    licon_per_strip: int
    mcon_per_strip: int
    via1_per_drain_bus: int
    drain_contact_ohms: float
    source_contact_ohms: float
    drain_metal_ohms: float
    source_metal_ohms: float
    strip_width_um: float
    bar_ohms: float
    row_gate_pf: float
    gate_tau_ns: float


def clamp_path(size):
    """Contacts, strip metal and gate distribution of the drawn array.

    A strip's current enters evenly along its length, so its met1 counts a
    third of its end-to-end resistance. Each bar is fed from both ends, and a
    distributed line fed so has an Elmore delay of R C / 8 at its middle.
    """
    contact_nm = size.finger_w_nm - 2 * clamp_nmos.CONTACT_INSET_NM
    licon = tech.cut_count(contact_nm, tech.NDIFF_CONTACT)
    mcon = tech.cut_count(contact_nm, tech.MCON)
    row_nm = size.fingers_per_row * finger_pitch_nm(size.finger_l_nm) + clamp_nmos.SD_NM
    inset = 2 * clamp_nmos.VIA_INSET_NM
    bus_height = clamp_nmos.DRAIN_ZONE_NM - 2 * clamp_nmos.BUS_CLEARANCE_NM - inset
    via1 = sum(tech.cut_count(x1 - x0, tech.VIA1) * tech.cut_count(y1 - y0, tech.VIA1)
               for x0, x1 in block_spans(0, row_nm - inset, clamp_nmos.VIA_BLOCK_NM, clamp_nmos.VIA_GAP_NM)
               for y0, y1 in block_spans(0, bus_height, clamp_nmos.VIA_BLOCK_NM, clamp_nmos.VIA_GAP_NM))
    drains = size.drain_strips
    sources = size.rows * (size.fingers_per_row // 2 + 1)

    def contacts(strips):
        return (tech.CUT_OHMS[tech.NDIFF_CONTACT] / (licon * strips)
                + tech.CUT_OHMS[tech.MCON] / (mcon * strips))

    strip_um = (clamp_nmos.SD_NM - 2 * clamp_nmos.STRIP_METAL_INSET_NM) / 1000
    strip_ohms = tech.SHEET_OHMS[tech.MET1] * size.finger_w_nm / 1000 / strip_um / 3
    bar_nm = row_nm + 2 * clamp_nmos.GATE_OVERHANG_NM
    poly = tech.SHEET_OHMS[tech.POLY] * bar_nm / clamp_nmos.BAR_NM
    strap_nm = clamp_nmos.BAR_NM - 2 * clamp_nmos.BAR_CONTACT_INSET_NM
    li = tech.SHEET_OHMS[tech.LI] * bar_nm / strap_nm
    bar = poly * li / (poly + li)
    gate_pf = (size.fingers_per_row * size.finger_w_nm * size.finger_l_nm * 1e-18
               * oxide_capacitance() * 1e12)
    return ClampPath(licon, mcon, via1, contacts(drains), contacts(sources), strip_ohms / drains,
                     strip_ohms / sources, strip_um, bar, gate_pf, bar * gate_pf * 1e-3 / 8)


def sheet_shares(sheets):
    """Each source sheet's share of the clamp current: the end sheets serve one row, the others two."""
    if len(sheets) < 2:
        raise SizingError(f"{len(sheets)} source sheets; the array has at least two")
    floor = -math.inf
    for y0, y1 in sheets:
        if not floor <= y0 < y1:
            raise SizingError("the source sheets are not apart and in order from the bottom up")
        floor = y1
    weights = [1] + [2] * (len(sheets) - 2) + [1]
    return [weight / sum(weights) for weight in weights]


def source_sheet_ohms(sheets, run_nm):
    """The source sheets' met2 from the buses across each row to the trunks at both ends, Ohm.

    A sheet takes its current evenly along the run between the trunks and
    gives it up at both ends, which counts a twelfth of its end-to-end
    resistance. The sheets add by the square of their shares of the current.
    """
    if not run_nm > 0:
        raise SizingError(f"a run of {run_nm} nm between the VSS trunks")
    shares = sheet_shares(sheets)
    return sum(share ** 2 * tech.SHEET_OHMS[tech.MET2] * run_nm / (12 * (y1 - y0))
               for share, (y0, y1) in zip(shares, sheets))


def trunk_ohms(sheets, trunk_nm):
    """Both VSS trunks, met2 and met3, from each source sheet down to the bottom one, Ohm.

    The bottom sheet lies along the VSS rail. Every other sheet's current
    enters the trunks at its middle and runs down both of them, so a stretch
    of trunk carries the shares of the sheets above it and counts by the
    square of that share.
    """
    if not trunk_nm > 0:
        raise SizingError(f"VSS trunks {trunk_nm} nm wide")
    shares = sheet_shares(sheets)
    level = sheets[0][1]
    above = 1.0 - shares[0]
    squares_carried = 0.0
    for share, (y0, y1) in zip(shares[1:], sheets[1:]):
        middle = (y0 + y1) / 2
        squares_carried += above ** 2 * (middle - level) / (2 * trunk_nm)
        above -= share
        level = middle
    sheet = 1 / (1 / tech.SHEET_OHMS[tech.MET2] + 1 / tech.SHEET_OHMS[tech.MET3])
    return sheet * squares_carried


def source_wiring_parts(sheets, run_nm, trunk_nm):
    """The parts of the source allowance that follow the drawing, Ohm, by name."""
    return {"source sheets": source_sheet_ohms(sheets, run_nm),
            "VSS trunks": trunk_ohms(sheets, trunk_nm)}


def planned_source_run(finger_w_nm, finger_l_nm, fingers_per_row, rows):
    """The source sheets, (y0, y1) from the bottom up, and the run between the VSS trunks, nm, of the array that clamp_nmos draws."""
    side = (clamp_nmos.TAP_NM + clamp_nmos.BAR_GAP_NM + clamp_nmos.BAR_NM
            + clamp_nmos.FINGER_EXTENSION_NM)
    pair = 2 * finger_w_nm + clamp_nmos.DRAIN_ZONE_NM + 2 * side - clamp_nmos.TAP_NM
    spacing = tech.RULES["m2.3b"]
    buses = [(side + index * pair + finger_w_nm + clamp_nmos.BUS_CLEARANCE_NM,
              side + index * pair + finger_w_nm + clamp_nmos.DRAIN_ZONE_NM
              - clamp_nmos.BUS_CLEARANCE_NM) for index in range(rows // 2)]
    top = side + (rows // 2 - 1) * pair + 2 * finger_w_nm + clamp_nmos.DRAIN_ZONE_NM + side
    floors = [0] + [y1 + spacing for _, y1 in buses]
    ceilings = [y0 - spacing for y0, _ in buses] + [top]
    row_nm = fingers_per_row * finger_pitch_nm(finger_l_nm) + clamp_nmos.SD_NM
    run = row_nm + 2 * clamp_nmos.GATE_OVERHANG_NM + 2 * guard_ring.CLEARANCE_NM
    return list(zip(floors, ceilings)), run


def fitted_source_parts():
    sheets, run_nm = planned_source_run(FINGER_W_NM, FINGER_L_NM, FITTED_FINGERS_PER_ROW,
                                        FITTED_ROWS)
    return source_wiring_parts(sheets, run_nm, FITTED_TRUNK_NM)


def source_allowance_ohms(sheets, run_nm, trunk_nm):
    """The source allowance of an array with these sheets, run and trunks, Ohm.

    It is the fitted allowance moved by the change in the sheets and trunks
    from the fitted array, so the rail and the hand model's own error stay as
    fitted.
    """
    parts = source_wiring_parts(sheets, run_nm, trunk_nm)
    return SOURCE_WIRING_OHMS + sum(parts.values()) - sum(fitted_source_parts().values())


def planned_source_allowance(size):
    """The source allowance of a clamp record, its array laid out by the primitive."""
    sheets, run_nm = planned_source_run(size.finger_w_nm, size.finger_l_nm, size.fingers_per_row,
                                        size.rows)
    return source_allowance_ohms(sheets, run_nm, size.trunk_nm)


def drain_plate_ohms(top_nm, buses, width_nm):
    """The met3 VDD plate from its top edge down to the drain buses, Ohm.

    The current enters along the plate's top edge and leaves evenly into the
    buses, (y0, y1) each, through their via2 along their whole length. A
    stretch of plate carries the shares of the buses below it.
    """
    if not buses or not width_nm > 0:
        raise SizingError(f"{len(buses)} drain buses under a plate {width_nm} nm wide")
    middles = sorted(((y0 + y1) / 2 for y0, y1 in buses), reverse=True)
    if not top_nm >= middles[0]:
        raise SizingError(f"the plate's top at {top_nm} nm lies under a drain bus")
    level = top_nm
    below = 1.0
    squares_carried = 0.0
    for middle in middles:
        squares_carried += below ** 2 * (level - middle) / width_nm
        below -= 1.0 / len(middles)
        level = middle
    return tech.SHEET_OHMS[tech.MET3] * squares_carried


def clamp_current(size, vd, vg, process=None, temp_c=None, source_ohms=None):
    """Whole clamp current with its drawn source and drain resistance, A.

    Solves I = W f(Vg - I Rs) by bisection, f being the saturated current per
    um, and refuses a bias that leaves the device out of saturation. The
    source allowance is the one of the record's array unless `source_ohms`
    gives it, as read from a drawing.
    """
    process = size.process if process is None else process
    temp_c = size.temp_c if temp_c is None else temp_c
    path = clamp_path(size)
    allowance = planned_source_allowance(size) if source_ohms is None else source_ohms
    source = path.source_contact_ohms + path.source_metal_ohms + allowance
    drain = path.drain_contact_ohms + path.drain_metal_ohms + DRAIN_WIRING_OHMS
    low, high = 0.0, size.width_um * drain_current_per_um(vg, temp_c, process)
    for _ in range(60):
        current = (low + high) / 2
        if size.width_um * drain_current_per_um(vg - current * source, temp_c, process) > current:
            low = current
        else:
            high = current
    current = (low + high) / 2
    if not vd - current * (source + drain) >= vg - current * source - threshold(temp_c, process):
        raise SizingError(f"the clamp leaves saturation at {vd} V on its drain")
    return current


def widest_row():
    """Fingers that fit one row in the slot, less its margins."""
    return (SLOT_WIDTH_NM - 2 * ARRAY_MARGIN_NM) // finger_pitch_nm()


def sized(rows, fingers_per_row, trunk_nm=VSS_TRUNK_NM, ctimer_pf=None):
    """The clamp record of one candidate, biased at its own weakest coupling and corner."""
    if not (trunk_nm > 0 and trunk_nm % tech.GRID == 0):
        raise SizingError(f"VSS trunks of {trunk_nm} nm are not a positive width on the grid")
    width_um = rows * fingers_per_row * FINGER_W_NM / 1000
    coupling_low = weakest_coupling(width_um, capacitors=timer_capacitors(ctimer_pf))
    vds = CLAMP_SHARE_V
    vgs = coupling_low * vds
    process, temp_c = weakest_corner(vgs, SIZING_CORNERS)
    per_um = drain_current_per_um(vgs, temp_c, process)
    if not per_um > 0:
        raise SizingError(f"{rows} rows of {fingers_per_row} fingers couple only {vgs:.3f} V "
                          f"onto the gate, under the threshold")
    return Clamp(vds, vgs, coupling_low, per_um, HBM_PEAK_A / per_um, rows, fingers_per_row,
                 FINGER_W_NM, FINGER_L_NM, process, temp_c, trunk_nm)


def fewest_fingers(rows, start):
    """The smallest even row, from `start` fingers up, that carries the target; None if none fits."""
    target = HBM_PEAK_A * MODEL_MARGIN
    per_row = start + start % 2
    while per_row <= widest_row():
        # more fingers only lower the coupling further
        try:
            size = sized(rows, per_row)
        except SizingError:
            return None
        if clamp_current(size, size.vds, size.vgs) >= target:
            return size
        per_row += 2
    return None


def clamp():
    """Clamp size at the weakest gate drive: slow, hot, low Ctimer.

    Rows are added in pairs until a row fits the slot and its gate bar meets
    the delay limit. For each row count the fingers grow until the clamp,
    with its drawn series resistance and its own gate load, carries the HBM
    peak times the model margin at its share of the budget.
    """
    first = sized(2, 2)
    start = math.ceil(first.width_needed_um * 1000 / FINGER_W_NM)
    for rows in range(2, start + 2, 2):
        size = fewest_fingers(rows, math.ceil(start / rows))
        if size and clamp_path(size).gate_tau_ns <= GATE_TAU_LIMIT_NS:
            return size
    raise SizingError("no row count meets the current, the slot width and the gate delay limit")


@dataclass(frozen=True)
class Timer:
    ctimer_pf: float
    gate_pf: float
    rtimer_length_nm: int
    segments: int
    rtimer_ohms: dict
    constant_us: dict

    @property
    def shortest_us(self):
        return min(self.constant_us.values())


def timer_constant_us(rtimer_ohms, ctimer_pf, gate_pf):
    """The gate node's decay: Rtimer against Ctimer and the whole gate load, both held by the rails."""
    return rtimer_ohms * (ctimer_pf + gate_pf) * 1e-12 * 1e6


def rtimer_ohms(length_nm, segments, corner="nom", temp_c=RTIMER_TNOM_C):
    sheet = poly_resistor.SHEET_OHMS_PER_CORNER[RTIMER_KIND][corner]
    ohms = segments * poly_resistor.ohms(RTIMER_KIND, RTIMER_WIDTH_NM, length_nm // segments, sheet)
    delta = temp_c - RTIMER_TNOM_C
    return ohms * (1.0 + RTIMER_TC1 * delta + RTIMER_TC2 * delta ** 2)


def lowest_rtimer_ohms(length_nm, segments, corners):
    """Rtimer at the corner, (res corner, temp_c), where it is lowest."""
    if not corners:
        raise ValueError("no corner for the timer")
    return min(rtimer_ohms(length_nm, segments, corner, temp_c) for corner, temp_c in corners)


def timer(size=None, ctimer_pf=None):
    """Rtimer, the shortest grid length whose time constant at low R and low C meets the limit with its margin.

    The low-resistor corners pair low capacitors, and the limit is met at
    the one where the resistor is lowest. The nominal and high figures are
    at 25 C. Ctimer is today's unless given.
    """
    size = size or clamp()
    ctimer_pf = CTIMER_PF if ctimer_pf is None else ctimer_pf
    load = gate_load(size.width_um, size.finger_l_nm)
    gate_pf = load.drain_pf + load.source_pf
    low_pf = ctimer_pf * (1.0 - CTIMER_SPREAD)
    needed_us = TIMER_LIMIT_US * TIMER_MARGIN
    step = 2 * tech.GRID
    length = step
    while True:
        segments = math.ceil(length / RTIMER_SEGMENT_MAX_NM)
        length = math.ceil(length / (segments * tech.GRID)) * segments * tech.GRID
        lowest = lowest_rtimer_ohms(length, segments, TIMER_CORNERS)
        constant_us = timer_constant_us(lowest, low_pf, gate_pf)
        if not math.isfinite(constant_us):
            raise SizingError(f"the timer constant at {length} nm is {constant_us}")
        if constant_us >= needed_us:
            break
        length += step
    ohms = {"low": lowest_rtimer_ohms(length, segments, TIMER_CORNERS),
            "nom": rtimer_ohms(length, segments, "nom"),
            "high": rtimer_ohms(length, segments, "high")}
    capacitors = {"low": low_pf, "nom": ctimer_pf, "high": ctimer_pf * (1.0 + CTIMER_SPREAD)}
    constants = {corner: timer_constant_us(ohms[corner], capacitors[corner], gate_pf)
                 for corner in ohms}
    return Timer(ctimer_pf, gate_pf, length, segments, ohms, constants)


def clamp_drop_v(size, current_a, coupling_value, source_ohms=None):
    """The clamp's VDD to VSS voltage that carries a current with its gate coupled from VDD, V."""
    low, high = 0.0, 10.0
    for _ in range(60):
        vg = (low + high) / 2
        if clamp_current(size, vg / coupling_value, vg, source_ohms=source_ohms) < current_a:
            low = vg
        else:
            high = vg
    return (low + high) / 2 / coupling_value


def corner_ctimer_pf(cap):
    """Ctimer at a corner's capacitors, pF: nominal, or the spread low or high."""
    shifts = {None: 0.0, "low": -CTIMER_SPREAD, "high": CTIMER_SPREAD}
    if cap not in shifts:
        raise ValueError(f"capacitor corner {cap!r} is not low, high or nominal")
    return CTIMER_PF * (1.0 + shifts[cap])

