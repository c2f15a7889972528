"""Hand analysis of the clamp's fingers, gate coupling and current (layout geometry is the primitives')."""

import math
from dataclasses import dataclass, replace

from . import tech
from .magic import Layout, Rect, block_spans
from .primitives import bond_pad, clamp_nmos, diode_strip, guard_ring, poly_resistor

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
# 1.66 V, ss and 85 C: 1.496 A hand at 0.08 Ohm against 1.254 A extracted)
SOURCE_WIRING_OHMS = 0.12
DRAIN_WIRING_OHMS = 0.03

# margin on the hand current for its error against the kit model (10 to
# 12 % at tt, 27 C and ss, 85 C at the sizing bias) and for wiring beyond
# the allowances (2 %)
MODEL_MARGIN = 1.14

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


def timer_capacitors():
    """Ctimer at both ends of its spread."""
    return [CTIMER_PF * (1.0 - CTIMER_SPREAD), CTIMER_PF * (1.0 + CTIMER_SPREAD)]


def weakest_coupling(width_um, length_nm=FINGER_L_NM, capacitors=None):
    return min(coupling(ctimer, width_um, length_nm) for ctimer in capacitors or timer_capacitors())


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


def clamp_current(size, vd, vg, process=None, temp_c=None):
    """Whole clamp current with its drawn source and drain resistance, A.

    Solves I = W f(Vg - I Rs) by bisection, f being the saturated current per
    um, and refuses a bias that leaves the device out of saturation.
    """
    process = size.process if process is None else process
    temp_c = size.temp_c if temp_c is None else temp_c
    path = clamp_path(size)
    source = path.source_contact_ohms + path.source_metal_ohms + SOURCE_WIRING_OHMS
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


def sized(rows, fingers_per_row):
    """The clamp record of one candidate, biased at its own weakest coupling and corner."""
    width_um = rows * fingers_per_row * FINGER_W_NM / 1000
    coupling_low = weakest_coupling(width_um)
    vds = CLAMP_SHARE_V
    vgs = coupling_low * vds
    process, temp_c = weakest_corner(vgs, SIZING_CORNERS)
    per_um = drain_current_per_um(vgs, temp_c, process)
    if not per_um > 0:
        raise SizingError(f"{rows} rows of {fingers_per_row} fingers couple only {vgs:.3f} V "
                          f"onto the gate, under the threshold")
    return Clamp(vds, vgs, coupling_low, per_um, HBM_PEAK_A / per_um, rows, fingers_per_row,
                 FINGER_W_NM, FINGER_L_NM, process, temp_c)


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


def timer(size=None):
    """Rtimer, the shortest grid length whose time constant at low R and low C meets the limit with its margin.

    The low-resistor corners pair low capacitors, and the limit is met at
    the one where the resistor is lowest. The nominal and high figures are
    at 25 C.
    """
    size = size or clamp()
    load = gate_load(size.width_um, size.finger_l_nm)
    gate_pf = load.drain_pf + load.source_pf
    low_pf = CTIMER_PF * (1.0 - CTIMER_SPREAD)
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
    capacitors = {"low": low_pf, "nom": CTIMER_PF, "high": CTIMER_PF * (1.0 + CTIMER_SPREAD)}
    constants = {corner: timer_constant_us(ohms[corner], capacitors[corner], gate_pf)
                 for corner in ohms}
    return Timer(CTIMER_PF, gate_pf, length, segments, ohms, constants)


def report():
    size = clamp()
    path = clamp_path(size)
    timer_size = timer(size)
    lines = [
        f"hbm_peak_a = {HBM_PEAK_A:.4f}",
        f"clamp_vds_v = {size.vds:.3f}",
        f"clamp_coupling_low = {size.coupling_low:.4f}",
        f"clamp_vgs_v = {size.vgs:.4f}",
        f"clamp_current_ma_per_um = {size.current_per_um * 1e3:.4f}",
        f"clamp_width_without_wiring_um = {size.width_needed_um:.1f}",
        f"clamp_rows = {size.rows}",
        f"clamp_fingers_per_row = {size.fingers_per_row}",
        f"clamp_width_um = {size.width_um:.1f}",
        f"clamp_current_a = {clamp_current(size, size.vds, size.vgs):.4f}",
        f"sizing_corner = {size.process}_{size.temp_c:.0f}c",
        f"gate_to_drain_pf = {gate_load(size.width_um).drain_pf:.3f}",
        f"gate_to_source_pf = {gate_load(size.width_um).source_pf:.3f}",
        f"coupling_nominal = {coupling(CTIMER_PF, size.width_um):.4f}",
        f"clamp_target_a = {HBM_PEAK_A * MODEL_MARGIN:.4f}",
        f"strip_current_ma = {size.strip_current_a * 1e3:.3f}",
        f"met1_capacity_ma_per_um = {metal_capacity_a_per_um(tech.MET1) * 1e3:.2f}",
        f"strip_capacity_ma = {path.strip_width_um * metal_capacity_a_per_um(tech.MET1) * 1e3:.3f}",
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
        f"ctimer_pf = {CTIMER_PF:.3f}",
        f"rtimer_length_um = {timer_size.rtimer_length_nm / 1000:.3f}",
        f"rtimer_segments = {timer_size.segments}",
        f"rtimer_kohm_low = {timer_size.rtimer_ohms['low'] / 1e3:.2f}",
        f"rtimer_kohm_nominal = {timer_size.rtimer_ohms['nom'] / 1e3:.2f}",
        f"timer_us_low = {timer_size.constant_us['low']:.3f}",
        f"timer_us_nominal = {timer_size.constant_us['nom']:.3f}",
    ]
    pad_size = pad()
    anode_ohms, cathode_ohms = pad_side_ohms(pad_size.dp, pad_size.dn)
    # the slot is drawn here, because its cells take their sizes from this module
    from .cells import ain_top
    budget = checked_zap(zap_budget(ain_top.slot()))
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
        f"dp_zap_ohms = {zap_ohms('p', pad_size.dp):.3f}",
        f"dn_zap_ohms = {zap_ohms('n', pad_size.dn):.3f}",
        f"pad_metal5_ff = {pad_size.pad_ff:.2f}",
        f"pad_cap_ff_at_vss = {pad_size.cap_ff['vss']:.1f}",
        f"pad_cap_ff_at_half = {pad_size.cap_ff['half']:.1f}",
        f"pad_cap_ff_at_vdd = {pad_size.cap_ff['vdd']:.1f}",
        f"riso_ohms_low = {pad_size.riso_ohms['low']:.1f}",
        f"riso_ohms_nominal = {pad_size.riso_ohms['nom']:.1f}",
        f"riso_ohms_high = {pad_size.riso_ohms['high']:.1f}",
        f"bandwidth_mhz_high_riso = {pad_size.bandwidth_mhz['high']:.1f}",
        f"riso_zap_ma = {zap.riso_a * 1e3:.2f}",
        f"riso_bound_ma = {pad_size.riso_peak_a * 1e3:.2f}",
        f"riso_rating_ma = {riso_rating_a() * 1e3:.2f}",
    ]
    return "\n".join(lines) + "\n" + zap_report(budget) + pad_zap_report(zap)


# pad: primary diode edge at 20 mA per um of tap-facing edge, a factor of 2.5
# under the edge current that survived 8 kV in the distributed-amplifier
# co-design paper (sections III and IV)
DIODE_EDGE_A_PER_UM = 0.020
PAD_CAP_LIMIT_FF = 300.0
# share of the limit kept for extraction and model error
PAD_CAP_MARGIN = 1.05
# PAD wiring outside the diodes and the pad's met5: the extracted gp_ain put
# 115 fF between PAD and the rails, of which the pad's met5 is 37 fF
PAD_WIRING_FF = 78.0
PAD_CAP_FREQUENCY_HZ = 1e9
# primaries as strips of one length, their width (contact columns) and count
# chosen by the search; secondaries at the widest of those widths
DIODE_LENGTH_NM = 10000
MAX_CONTACT_COLUMNS = 5
MAX_STRIPS = 24
CONTACT_PITCH_NM = tech.RULES["licon.1"] + tech.RULES["licon.2"]
DIODE_STRIP_NM = 250 + (MAX_CONTACT_COLUMNS - 1) * CONTACT_PITCH_NM
# slot room kept beside the primaries for Riso, the slot's edges and the gaps
PRIMARY_SIDE_NM = 14000
PRIMARY_GAP_NM = 1000
# tap fingers at least as wide as the strips, because their contacts cost no
# PAD capacitance; Dp's get two more contact columns, in the room that the
# slot leaves beside the primaries, because the positive zap runs through them
DIODE_TAP_NM = {"p": 2290, "n": 1610}
# the n+ diode's PAD-side contacts cost a third of the p+ ones (185 against
# 585 Ohm), so it gets a third of their count
DN_CONTACT_SHARE = tech.CUT_OHMS[tech.NDIFF_CONTACT] / tech.CUT_OHMS[tech.PTAP_CONTACT]
# secondaries at CORE: one short strip each
SECONDARY_LENGTH_NM = 2500
# Riso: res_high_po_5p73 of 3.1 um, and the current it may carry during a zap,
# a design rating of this project per um of its width
RISO_KIND = "high"
RISO_WIDTH_NM = 5730
RISO_LENGTH_NM = 3100
RISO_RATING_A_PER_UM = 0.002
# a bound on the voltage across Riso at the zap's peak: the budget's
# diode-and-path half less the secondary diode's drop, CORE being clamped to VDD
SECONDARY_DROP_V = 0.7
# the bandwidth bench: a 50 Ohm source and 1 pF on CORE
SOURCE_OHMS = 50.0
CORE_LOAD_PF = 1.0
# CORE wiring, 18 fF to the rails in the extracted gp_ain
CORE_WIRING_FF = 18.0
BANDWIDTH_LIMIT_MHZ = 100.0

# junction and well part of a diode's on-resistance, Ohm times um of
# tap-facing edge. The kit's three esd_rf diode cards of each type (100, 200
# and 300) put 1.1994, 0.86977 and 0.74299 Ohm (p+ in n-well) and 1.1101,
# 0.97922 and 0.87392 Ohm (n+ in p-well) in series with the junction. The
# line a + b/n through the 100 and 300 cards, taking the number n in the
# card's name as um of junction edge (the kit does not say what it measures),
# gives the edge part b below; the fixed part a is the card's own contacts and
# metal, which the extracted netlist holds for our diodes.
DIODE_ON_OHM_UM = {"p": (1.1994 - 0.74299) / (1 / 100 - 1 / 300),
                   "n": (1.1101 - 0.87392) / (1 / 100 - 1 / 300)}


def tap_contact_ohm_um(kind, block):
    """The tap fingers' contacts of a diode block, Ohm times um of its tap-facing edge."""
    contact = diode_strip.KINDS[kind].tap_contact
    return tech.CUT_OHMS[contact] / block.tap_contacts * block.tap_facing_edge_um


def diode_series_ohm_um(budget=None, ron_scale=1.0):
    """What the HBM benches put between each kit diode's well and its port, Ohm times um of its edge.

    Magic's rc netlist joins each diode's lumped well terminal to points
    across its net through the well's sheet resistance at low injection
    (950 Ohm a square in the n-well), and that resistor also holds the tap
    contacts. The benches replace it by this figure over the diode's own
    edge. For p+ in n-well it is Dp's on-resistance and the whole tap side of
    the positive zap's budget, up to the slot's VDD rail, over Dp's edge. For
    n+ in p-well it is the on-resistance and Dn's tap contacts, because no
    positive zap drives Dn forward and its wiring to VSS is not budgeted yet.
    The on-resistance part alone is multiplied by ron_scale, not the contacts
    and metal.
    """
    if not (math.isfinite(ron_scale) and ron_scale > 0):
        raise SizingError(f"an on-resistance scale of {ron_scale!r} is not a positive number")
    if budget is None:
        # the slot is drawn here, because its cells take their sizes from this module
        from .cells import ain_top
        budget = zap_budget(ain_top.slot())
    size = pad()
    edge_um = size.dp.tap_facing_edge_um
    return {"p": (ron_scale * budget.on_ohms + sum(budget.tap_side.values())) * edge_um,
            "n": ron_scale * DIODE_ON_OHM_UM["n"] + tap_contact_ohm_um("n", size.dn)}


# junction capacitance of the kit's diode models: cj (fF/um2) and cjsw
# (fF/um) at the ss corner, where they are highest, with their grading and
# temperature terms (tlevc 1 about tref 30 C)
JUNCTION = {
    "p": {"cj": 0.7871, "mj": 0.34629, "pb": 0.6587, "cta": 0.0012407, "tpb": 0.0020386,
          "cjsw": 0.09880 * 0.7871 / 0.73802, "mjsw": 0.29781, "php": 0.7418,
          "ctp": 0.00037357, "tphp": 0.001246},
    "n": {"cj": 1.55, "mj": 0.44, "pb": 0.729, "cta": 0.000792, "tpb": 0.0012287,
          "cjsw": 0.036001 * 1.55 / 1.35, "mjsw": 0.0009, "php": 0.2,
          "ctp": 1e-5, "tphp": 0.0},
}
JUNCTION_TREF_C = 30.0
PAD_CORNER = {"vdd": 1.62, "temp_c": 85.0}


def junction_ff(kind, area_um2, perimeter_um, reverse_v, temp_c=PAD_CORNER["temp_c"]):
    """Small-signal junction capacitance of a kit diode at a reverse bias, fF."""
    model = JUNCTION[kind]
    delta = temp_c - JUNCTION_TREF_C
    cj = model["cj"] * (1 + model["cta"] * delta)
    pb = model["pb"] - model["tpb"] * delta
    cjsw = model["cjsw"] * (1 + model["ctp"] * delta)
    php = model["php"] - model["tphp"] * delta
    return (cj * area_um2 / (1 + reverse_v / pb) ** model["mj"]
            + cjsw * perimeter_um / (1 + reverse_v / php) ** model["mjsw"])


def riso_ohms(corner="nom"):
    sheet = poly_resistor.SHEET_OHMS_PER_CORNER[RISO_KIND][corner]
    return poly_resistor.ohms(RISO_KIND, RISO_WIDTH_NM, RISO_LENGTH_NM, sheet)


def through(capacitance_ff, series_ohms, frequency_hz=PAD_CAP_FREQUENCY_HZ):
    """A capacitance seen through a series resistor at a frequency, fF."""
    omega_rc = 2 * math.pi * frequency_hz * series_ohms * capacitance_ff * 1e-15
    return capacitance_ff / (1 + omega_rc ** 2)


@dataclass(frozen=True)
class Pad:
    dp: object
    dn: object
    dp2: object
    dn2: object
    dp_strips: int
    dn_strips: int
    dp_width_nm: int
    dn_width_nm: int
    pad_ff: float
    cap_ff: dict
    riso_ohms: dict
    bandwidth_mhz: dict
    riso_peak_a: float

    @property
    def worst_cap_ff(self):
        return max(self.cap_ff.values())


def pad_capacitance(dp, dn, dp2, dn2, pad_ff, vdd=PAD_CORNER["vdd"], temp_c=PAD_CORNER["temp_c"]):
    """PAD capacitance by PAD bias (0, VDD/2, VDD), fF: primaries, pad, wiring, and secondaries through Riso."""
    riso = riso_ohms("high")
    found = {}
    for name, pad_v in (("vss", 0.0), ("half", vdd / 2), ("vdd", vdd)):
        primaries = (junction_ff("p", dp.area_um2, dp.perimeter_um, vdd - pad_v, temp_c)
                     + junction_ff("n", dn.area_um2, dn.perimeter_um, pad_v, temp_c))
        secondaries = (junction_ff("p", dp2.area_um2, dp2.perimeter_um, vdd - pad_v, temp_c)
                       + junction_ff("n", dn2.area_um2, dn2.perimeter_um, pad_v, temp_c)
                       + CORE_WIRING_FF)
        found[name] = primaries + pad_ff + PAD_WIRING_FF + through(secondaries, riso)
    return found


def bandwidth_mhz(riso, core_ff):
    """-3 dB point of the 50 Ohm source through Riso into CORE's load, MHz."""
    return 1 / (2 * math.pi * (SOURCE_OHMS + riso) * (CORE_LOAD_PF * 1e-12 + core_ff * 1e-15)) / 1e6


def pad_side_ohms(dp, dn):
    """Contact resistance on the PAD side of each primary: Dp's p+ anode, Dn's n+ cathode."""
    return (tech.CUT_OHMS[tech.PTAP_CONTACT] / dp.strip_contacts,
            tech.CUT_OHMS[tech.NDIFF_CONTACT] / dn.strip_contacts)


def zap_ohms(kind, block):
    """A primary's series resistance in the zap: its PAD-side contacts, on-resistance and tap contacts."""
    strip_contact = diode_strip.KINDS[kind].diode_contact
    return (tech.CUT_OHMS[strip_contact] / block.strip_contacts
            + DIODE_ON_OHM_UM[kind] / block.tap_facing_edge_um
            + tap_contact_ohm_um(kind, block) / block.tap_facing_edge_um)


def primary_blocks_nm(dp, dn):
    """Width that the two primaries take in their rings, side by side with their gaps."""
    ring = 2 * (guard_ring.CLEARANCE_NM + guard_ring.RING_NM)
    return (dp.width_nm + ring + 2 * tech.RULES["difftap.10"] + PRIMARY_GAP_NM
            + dn.width_nm + ring)


def pad(pad_ff=None):
    """Primary diodes with the least PAD-side contact resistance that the capacitance budget allows.

    Each primary has at least the tap-facing edge for the HBM peak, and the
    two fit the slot beside Riso. Over strip widths (contact columns) and
    counts, the pick has the least of the larger of the two PAD-side
    contact resistances, with the worst PAD capacitance, times the margin,
    within the limit.
    """
    if pad_ff is None:
        pad_ff = bond_pad.metal5_substrate_ff(bond_pad.draw(Layout("pad"), 0, 0))
    edge_um = HBM_PEAK_A / DIODE_EDGE_A_PER_UM
    dp2 = diode_strip.geometry("p", 1, SECONDARY_LENGTH_NM, DIODE_STRIP_NM)
    dn2 = diode_strip.geometry("n", 1, SECONDARY_LENGTH_NM, DIODE_STRIP_NM)
    room_nm = SLOT_WIDTH_NM - PRIMARY_SIDE_NM
    options = {}
    for kind in ("p", "n"):
        options[kind] = []
        for columns in range(1, MAX_CONTACT_COLUMNS + 1):
            width = diode_strip.MIN_WIDTH_NM + (columns - 1) * CONTACT_PITCH_NM
            for strips in range(1, MAX_STRIPS + 1):
                shape = diode_strip.geometry(kind, strips, DIODE_LENGTH_NM, width,
                                             DIODE_TAP_NM[kind])
                if shape.tap_facing_edge_um >= edge_um and shape.width_nm <= room_nm:
                    options[kind].append((strips, width, shape))
    best = None
    for dp_strips, dp_width, dp in options["p"]:
        for dn_strips, dn_width, dn in options["n"]:
            if primary_blocks_nm(dp, dn) > room_nm:
                continue
            caps = pad_capacitance(dp, dn, dp2, dn2, pad_ff)
            if not all(math.isfinite(value) for value in caps.values()):
                raise SizingError(f"PAD capacitance of {caps} fF")
            worst = max(caps.values())
            if not worst * PAD_CAP_MARGIN <= PAD_CAP_LIMIT_FF:
                continue
            score = (max(pad_side_ohms(dp, dn)), worst, dp_strips, dn_strips, dp_width, dn_width)
            if best is None or score < best[0]:
                best = (score, dp, dn, dp_strips, dn_strips, dp_width, dn_width, caps)
    if best is None:
        raise SizingError("no primary diodes meet the HBM edge inside the PAD capacitance limit")
    _, dp, dn, dp_strips, dn_strips, dp_width, dn_width, caps = best
    riso = {corner: riso_ohms(corner) for corner in ("low", "nom", "high")}
    core_ff = (junction_ff("p", dp2.area_um2, dp2.perimeter_um, 0.0)
               + junction_ff("n", dn2.area_um2, dn2.perimeter_um, 0.0) + CORE_WIRING_FF)
    bandwidth = {corner: bandwidth_mhz(ohms, core_ff) for corner, ohms in riso.items()}
    peak_a = (PAD_LIMIT_V - CLAMP_SHARE_V - SECONDARY_DROP_V) / riso["low"]
    return Pad(dp, dn, dp2, dn2, dp_strips, dn_strips, dp_width, dn_width, pad_ff, caps, riso,
               bandwidth, peak_a)


# positive zap from PAD to VSS: the corner of the budget, and the kit's
# pd2nw_05v5 junction (js per um2, jsw per um of edge, about tref 30 C)
ZAP_CORNER = ("ss", 85.0)
PD2NW = {"js": 2.1483e-17, "jsw": 8.04e-16, "n": 1.3632, "eg": 1.05, "xti": 5.2, "tref_c": 30.0}
BOLTZMANN_V_PER_K = 8.617333e-5
# the pad's met5 from its centre, where the zap lands, to its via4 row
PAD_SPREAD_SQUARES = 0.5


def junction_v(current_a, area_um2, perimeter_um, temp_c, model=PD2NW):
    """Forward drop of a kit p+ diode at a current, V.

    The temperature terms are the ones ngspice applies to the kit's card,
    with the emission coefficient in neither: Is(T) = Is exp((T/Tref - 1)
    Eg/Vt) (T/Tref)^XTI, which a single-diode run matches at 30 and 85 C.
    """
    kelvin = temp_c + 273.15
    reference = model["tref_c"] + 273.15
    thermal = BOLTZMANN_V_PER_K * kelvin
    ratio = kelvin / reference
    saturation = ((model["js"] * area_um2 + model["jsw"] * perimeter_um)
                  * math.exp((ratio - 1) * model["eg"] / thermal) * ratio ** model["xti"])
    return model["n"] * thermal * math.log(current_a / saturation + 1)


def clamp_drop_v(size, current_a, coupling_value):
    """The clamp's VDD to VSS voltage that carries a current with its gate coupled from VDD, V."""
    low, high = 0.0, 10.0
    for _ in range(60):
        vg = (low + high) / 2
        if clamp_current(size, vg / coupling_value, vg) < current_a:
            low = vg
        else:
            high = vg
    return (low + high) / 2 / coupling_value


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
        raise SizingError(f"no {layer} cut in the zap path")
    return tech.CUT_OHMS[layer] / count


def squares(length_nm, width_nm):
    return length_nm / width_nm


def metal_over(layout, layer, strip):
    """Width of the drawn metal that runs along a diode strip."""
    widths = [rect.width for rect in layout.on(layer)
              if strip.x0 <= rect.x0 and rect.x1 <= strip.x1 and rect.y0 < strip.y1
              and strip.y0 < rect.y1]
    if not widths:
        raise SizingError("no met1 along a diode strip")
    return min(widths)


def finger_ohms(layout, fingers, length_nm):
    """Met1 fingers fed along their length, a third of end to end each, all in parallel."""
    width = metal_over(layout, tech.MET1, fingers[0])
    return tech.SHEET_OHMS[tech.MET1] * squares(length_nm, width) / 3 / len(fingers)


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
        wiring = sum(self.vdd_side.values()) + sum(self.vss_side.values())
        return self.current_a * wiring + self.clamp_v

    @property
    def pad_v(self):
        """PAD over VSS when PAD is zapped against VSS: both paths above in series."""
        return self.pad_over_vdd_v + self.rail_v


def zap_budget(slot, size=None, current_a=HBM_PEAK_A, corner=ZAP_CORNER):
    """PAD to VSS voltage of the positive zap on the drawn slot, item by item.

    The current goes from the pad through Dp to VDD, along the slot's VDD
    rail into the clamp and out of its source to the VSS rail. Each via and
    contact group is counted as drawn, all its cuts in parallel. The clamp
    carries the current with the model margin, its gate at the coupling with
    Ctimer low, at the slow, hot corner.
    """
    size = size or clamp()
    process, temp_c = corner
    pad_cell, clamp_cell = slot.pad, slot.clamp
    cell = pad_cell.layout
    dp = pad_cell.diodes["dp"]
    pad = pad_cell.pad
    landing = pad_cell.landing
    strips, taps = dp.strip_rects, dp.tap_rects
    geometry = diode_strip.geometry("p", dp.strips, dp.length_nm, dp.width_nm,
                                    taps[0].width)

    metal4_drop = Rect(pad.metal4.x0, landing.y0, pad.metal4.x1, pad.metal4.y0)
    pad_side = {
        "met5 pad": PAD_SPREAD_SQUARES * tech.SHEET_OHMS[tech.MET5],
        "via4 under the pad": through_cuts(cell, tech.VIA4, [pad.metal4]),
        "met4 to the landing": tech.SHEET_OHMS[tech.MET4]
        * squares(metal4_drop.height, metal4_drop.width),
        "via3 in the landing": through_cuts(cell, tech.VIA3, [landing]),
        "via2 in the landing": through_cuts(cell, tech.VIA2, [landing]),
        "met2 to Dp's strip bus": tech.SHEET_OHMS[tech.MET2]
        * squares(landing.y0 - dp.strip_bus.y1, dp.strip_bus.width),
        "via1 on Dp's strip bus": through_cuts(cell, tech.VIA1, [dp.strip_bus]),
        "met1 strips": finger_ohms(cell, strips, dp.length_nm),
        "mcon on the strips": through_cuts(cell, tech.MCON, strips),
        "licon on the anodes": through_cuts(cell, tech.PDIODE_CONTACT, strips),
    }
    junction = junction_v(current_a, geometry.area_um2, geometry.perimeter_um, temp_c)
    on_ohms = DIODE_ON_OHM_UM["p"] / geometry.tap_facing_edge_um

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
    clamp_vdd = clamp_cell.layout.port_rect("VDD")
    top_y0 = clamp_vdd.y0 + clamp_dy
    clamp_top = clamp_cell.layout.bbox().y1 + clamp_dy
    island = clamp_cell.gate
    left, right = clamp_cell.trunks
    wide = tech.RULES["m3.3d"]
    pillars_nm = (island.x0 - wide - (left.x1 + wide)) + (right.x0 - wide - (island.x1 + wide))
    sheet_4_5 = 1 / (1 / tech.SHEET_OHMS[tech.MET4] + 1 / tech.SHEET_OHMS[tech.MET5])
    path = clamp_path(size)
    vdd_side = {
        "met4 and met5 down to the band": sheet_4_5 * squares(pad_vdd.y0 - band.y1, rail.width),
        "via3 into the band": through_cuts(slot.layout, tech.VIA3,
                                           [Rect(band.x0, rail.y0, band.x1, band.y1)]),
        "met3 band": tech.SHEET_OHMS[tech.MET3]
        * squares((band.y1 - clamp_top) // 2, band.width),
        "met3 of the capacitor block": tech.SHEET_OHMS[tech.MET3]
        * squares(clamp_top - top_y0, clamp_vdd.width),
        "met3 beside the gate island": tech.SHEET_OHMS[tech.MET3]
        * squares(island.height + 2 * wide, pillars_nm),
        "drain plate, buses and contacts": DRAIN_WIRING_OHMS + path.drain_contact_ohms
        + path.drain_metal_ohms,
    }

    coupling_low = weakest_coupling(size.width_um)
    placed = replace(size, process=process, temp_c=temp_c)
    clamp_v = clamp_drop_v(placed, current_a * MODEL_MARGIN, coupling_low)

    trunks = [trunk.moved(0, clamp_dy) for trunk in clamp_cell.trunks]
    vss_side = {
        "via3 onto the VSS trunks and rail": through_cuts(slot.layout, tech.VIA3,
                                                          trunks + [slot.vss_rail]),
    }
    return ZapBudget(current_a, pad_side, junction, on_ohms, tap_side, vdd_side, clamp_v,
                     vss_side)


def checked_zap(budget):
    """The budget, if each of its three zaps keeps its node within the limit."""
    for zap, node, volts, limit in (
            ("PAD to VDD", "PAD over VDD", budget.pad_over_vdd_v, PAD_LIMIT_V),
            ("VDD to VSS", "VDD", budget.rail_v, RAIL_LIMIT_V),
            ("PAD to VSS", "PAD", budget.pad_v, PAD_LIMIT_V)):
        if not math.isfinite(volts):
            raise SizingError(f"the budget of the zap from {zap} puts {node} at {volts} V")
        if not volts <= limit:
            raise SizingError(f"the budget of the zap from {zap} puts {node} at {volts:.3f} V, "
                              f"over {limit} V")
    return budget


def slot_offset(slot, cell_name):
    """Vertical offset of a placed cell in the slot."""
    placed = [instance for instance in slot.layout.instances if instance.cell == cell_name]
    if len(placed) != 1:
        raise SizingError(f"the slot places {cell_name} {len(placed)} times")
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
              f"zap_limit_v = {PAD_LIMIT_V:.1f}",
              f"zap_rail_limit_v = {RAIL_LIMIT_V:.1f}"]
    return "\n".join(lines) + "\n"


def corner_ctimer_pf(cap):
    """Ctimer at a corner's capacitors, pF: nominal, or the spread low or high."""
    shifts = {None: 0.0, "low": -CTIMER_SPREAD, "high": CTIMER_SPREAD}
    if cap not in shifts:
        raise ValueError(f"capacitor corner {cap!r} is not low, high or nominal")
    return CTIMER_PF * (1.0 + shifts[cap])


def bench_budget(slot, process, temp_c, cap, size=None):
    """The zap budget at a bench's corner: Ctimer at its capacitors and the clamp without the model margin."""
    size = size or clamp()
    budget = zap_budget(slot, size, corner=(process, temp_c))
    placed = replace(size, process=process, temp_c=temp_c)
    drive = coupling(corner_ctimer_pf(cap), size.width_um, size.finger_l_nm)
    return replace(budget, clamp_v=clamp_drop_v(placed, budget.current_a, drive))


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
    riso = riso_ohms("low") if riso is None else riso
    secondary = secondary or pad().dp2
    if not riso > 0 or not math.isfinite(riso):
        raise SizingError(f"Riso of {riso} Ohm")
    if not budget.pad_over_vdd_v > 0:
        raise SizingError(f"PAD over VDD of {budget.pad_over_vdd_v} V in the budget")
    series = zap_ohms("p", secondary)

    def junction(current):
        return junction_v(current, secondary.area_um2, secondary.perimeter_um, temp_c)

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


def riso_rating_a():
    return RISO_RATING_A_PER_UM * RISO_WIDTH_NM / 1000


def checked_riso(pad_size, zap):
    """The larger of Riso's bound and its hand current at the zap's peak, if both are within the rating."""
    for name, current in (("bound", pad_size.riso_peak_a), ("current at the zap's peak", zap.riso_a)):
        if not current <= riso_rating_a():
            raise SizingError(f"Riso's {name} of {current * 1e3:.3f} mA is over its rating of "
                              f"{riso_rating_a() * 1e3:.3f} mA")
    return max(pad_size.riso_peak_a, zap.riso_a)


def pad_zap_report(zap):
    return "\n".join([f"zap_vdd_v = {zap.vdd_v:.3f}",
                      f"zap_core_v = {zap.core_v:.3f}",
                      f"zap_dp2_junction_v = {zap.secondary_v:.3f}",
                      f"zap_dp2_ohms = {zap.secondary_ohms:.2f}"]) + "\n"


if __name__ == "__main__":
    print(report(), end="")
