"""Hand analysis of the pad cell: its diodes, PAD capacitance, Riso and bandwidth.

Equations and the primitives' geometry only; the budgets that read the drawn
slot are in gasketpad/slot_budget.py.
"""

import math
from dataclasses import dataclass

from . import clamp_sizing, tech
from .primitives import diode_strip, guard_ring, poly_resistor

# pad: primary diode edge at 20 mA per um of tap-facing edge, a factor of 2.5
# under the edge current that survived 8 kV in the distributed-amplifier
# co-design paper (sections III and IV)
DIODE_EDGE_A_PER_UM = 0.020
PAD_CAP_LIMIT_FF = 300.0
PAD_CAP_FREQUENCY_HZ = 1e9
# primaries as strips of one length; the first floorplan's strip counts and
# widths (contact columns) were chosen by a search over the PAD capacitance
# with the wiring held at one figure, 78 fF, and are kept as drawn
DIODE_LENGTH_NM = 10000
MAX_CONTACT_COLUMNS = 5
CONTACT_PITCH_NM = tech.RULES["licon.1"] + tech.RULES["licon.2"]
DIODE_STRIP_NM = 250 + (MAX_CONTACT_COLUMNS - 1) * CONTACT_PITCH_NM
FIRST_FLOORPLAN = {"dp_strips": 8, "dp_columns": 4, "dn_strips": 6, "dn_columns": 2}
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
    riso_ohms: dict
    riso_peak_a: float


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


def strip_width_nm(columns):
    """Width of a diode strip with this many contact columns."""
    return diode_strip.MIN_WIDTH_NM + (columns - 1) * CONTACT_PITCH_NM


def pad(sizes=None):
    """The primaries and secondaries of the first floorplan, with Riso's values and its zap bound.

    Each primary has at least the tap-facing edge for the HBM peak, and the
    two fit the slot beside Riso.
    """
    sizes = sizes or FIRST_FLOORPLAN
    edge_um = clamp_sizing.HBM_PEAK_A / DIODE_EDGE_A_PER_UM
    dp2 = diode_strip.geometry("p", 1, SECONDARY_LENGTH_NM, DIODE_STRIP_NM)
    dn2 = diode_strip.geometry("n", 1, SECONDARY_LENGTH_NM, DIODE_STRIP_NM)
    dp_width, dn_width = strip_width_nm(sizes["dp_columns"]), strip_width_nm(sizes["dn_columns"])
    dp = diode_strip.geometry("p", sizes["dp_strips"], DIODE_LENGTH_NM, dp_width, DIODE_TAP_NM["p"])
    dn = diode_strip.geometry("n", sizes["dn_strips"], DIODE_LENGTH_NM, dn_width, DIODE_TAP_NM["n"])
    for name, shape in (("Dp", dp), ("Dn", dn)):
        if shape.tap_facing_edge_um < edge_um:
            raise clamp_sizing.SizingError(f"{name}'s tap-facing edge of {shape.tap_facing_edge_um} um "
                                           f"is under the {edge_um:.1f} um of the HBM peak")
    if primary_blocks_nm(dp, dn) > clamp_sizing.SLOT_WIDTH_NM - PRIMARY_SIDE_NM:
        raise clamp_sizing.SizingError("the primaries do not fit the slot beside Riso")
    riso = {corner: riso_ohms(corner) for corner in ("low", "nom", "high")}
    peak_a = (clamp_sizing.PAD_LIMIT_V - clamp_sizing.CLAMP_SHARE_V - SECONDARY_DROP_V) / riso["low"]
    return Pad(dp, dn, dp2, dn2, sizes["dp_strips"], sizes["dn_strips"], dp_width, dn_width, riso,
               peak_a)


# the kit's pd2nw_05v5 and pw2nd_05v5 junctions (js per um2, jsw per um of edge, about tref 30 C)
PD2NW = {"js": 2.1483e-17, "jsw": 8.04e-16, "n": 1.3632, "eg": 1.05, "xti": 5.2, "tref_c": 30.0}
PW2ND = {"js": 2.75e-15, "jsw": 6e-16, "n": 1.2928, "eg": 1.05, "xti": 2.0, "tref_c": 30.0}
JUNCTIONS = {"p": PD2NW, "n": PW2ND}
BOLTZMANN_V_PER_K = 8.617333e-5


def thermal_v(temp_c):
    return BOLTZMANN_V_PER_K * (temp_c + 273.15)


def saturation_parts(area_um2, perimeter_um, temp_c, model=PD2NW):
    """Saturation current of a kit diode's area part and of its edge part at a temperature, A.

    The temperature terms are the ones ngspice applies to the kit's card:
    Is(T) = Is exp((T/Tref - 1) Eg/(N Vt)) (T/Tref)^(XTI/N) for the area
    part, and the same with N = 1 for the edge part, which single-diode
    runs of both kit cards match at -40, 30 and 85 C.
    """
    kelvin = temp_c + 273.15
    ratio = kelvin / (model["tref_c"] + 273.15)
    thermal = thermal_v(temp_c)

    def scaled(emission):
        return math.exp((ratio - 1) * model["eg"] / (emission * thermal)) * ratio ** (model["xti"] / emission)

    return model["js"] * area_um2 * scaled(model["n"]), model["jsw"] * perimeter_um * scaled(1.0)


def junction_v(current_a, area_um2, perimeter_um, temp_c, model=PD2NW):
    """Forward drop of a kit diode (the p+ one unless a model is given) at a current, V."""
    saturation = sum(saturation_parts(area_um2, perimeter_um, temp_c, model))
    return model["n"] * thermal_v(temp_c) * math.log(current_a / saturation + 1)


def riso_rating_a():
    return RISO_RATING_A_PER_UM * RISO_WIDTH_NM / 1000

