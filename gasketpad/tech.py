"""sky130A layers and design rules for the layout generators."""

import os
from pathlib import Path

KIT = "sky130A"
GRID = 5

# Magic types. No implant, NPC or cut layer is drawn, because the kit's
# Magic technology writes them itself when it streams out GDS.
NDIFF = "ndiff"
NDIFF_CONTACT = "ndc"
PTAP = "psd"
PTAP_CONTACT = "psc"
POLY = "poly"
POLY_CONTACT = "pc"
LI = "li"
MCON = "mcon"
MET1 = "m1"
VIA1 = "via1"
MET2 = "m2"
VIA2 = "via2"
MET3 = "m3"
VIA3 = "via3"
MET4 = "m4"
MIMCAP = "mimcap"
MIMCAP_CONTACT = "mimcc"
MIMCAP2 = "mimcap2"
MIMCAP2_CONTACT = "mim2cc"
HIGH_RES = "ppres"
XHIGH_RES = "xres"
RES_CONTACT = "xpc"
NWELL = "nwell"
NTAP = "nsd"
NTAP_CONTACT = "nsc"
PDIODE = "pdiode"
PDIODE_CONTACT = "pdiodec"
NDIODE = "ndiode"
NDIODE_CONTACT = "ndiodec"
VIA4 = "via4"
MET5 = "m5"
GLASS = "glass"

LAYERS = (NDIFF, NDIFF_CONTACT, PTAP, PTAP_CONTACT, POLY, POLY_CONTACT,
          LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, MIMCAP, MIMCAP_CONTACT,
          HIGH_RES, XHIGH_RES, RES_CONTACT, NWELL, NTAP, NTAP_CONTACT, PDIODE, PDIODE_CONTACT,
          NDIODE, NDIODE_CONTACT, VIA4, MET5, GLASS, MIMCAP2, MIMCAP2_CONTACT)

# design rules in nm, under the kit's periphery rule names
RULES = {
    "difftap.1": 150,    # diffusion and tap width
    "difftap.2": 420,    # transistor width, nfet_01v8
    "difftap.3": 270,    # diffusion to diffusion or tap spacing
    "difftap.10": 180,   # n-well around an n+ tap
    "poly.1a": 150,      # poly width
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # field poly to diffusion spacing
    "poly.5": 55,        # field poly to tap spacing
    "poly.7": 250,       # diffusion beyond the gate
    "poly.8": 130,       # poly beyond the diffusion
    "licon.1": 170,      # contact cut size
    "licon.2": 170,      # contact cut spacing
    "licon.5a": 40,      # diffusion around a contact
    "licon.5c": 60,      # the same, in one direction
    "licon.7": 120,      # tap around a contact, in one direction
    "licon.8": 50,       # poly around a poly contact
    "licon.8a": 80,      # the same, in one direction
    "licon.11": 55,      # diffusion contact to gate
    "licon.14": 190,     # poly contact to diffusion
    "li.1": 170,         # local interconnect width
    "li.3": 170,         # local interconnect spacing
    "li.5": 80,          # li beyond a contact, in one direction
    "ct.1": 170,         # mcon size
    "ct.2": 190,         # mcon spacing
    "m1.1": 140,         # met1 width
    "m1.2": 140,         # met1 spacing
    "m1.3b": 280,        # spacing of met1 wider than 3 um
    "m1.4": 30,          # met1 around mcon
    "m1.5": 60,          # the same, in one direction
    "via.1a": 150,       # via1 size
    "via.2": 170,        # via1 spacing
    "via.4a": 55,        # met1 around via1
    "via.5a": 85,        # the same, in one direction
    "m2.1": 140,         # met2 width
    "m2.2": 140,         # met2 spacing
    "m2.3b": 280,        # spacing of met2 wider than 3 um
    "m2.4": 55,          # met2 around via1
    "m2.5": 85,          # the same, in one direction
    "via2.1a": 200,      # via2 size
    "via2.2": 200,       # via2 spacing
    "via2.4": 40,        # met2 around via2
    "via2.4a": 85,       # the same, in one direction
    "m3.1": 300,         # met3 width
    "m3.2": 300,         # met3 spacing
    "m3.4": 65,          # met3 around via2
    "m3.3d": 400,        # spacing of met3 wider than 3 um
    "via3.1": 200,       # via3 size
    "via3.2": 200,       # via3 spacing
    "via3.4": 60,        # met3 around via3, and Magic's cut border in mimcc
    "via3.5": 90,        # the same, on two adjacent sides
    "m4.1": 300,         # met4 width
    "m4.2": 300,         # met4 spacing
    "m4.3": 65,          # met4 around via3
    "m4.4a": 240000,     # met4 area, nm2
    "m4.5a": 400,        # spacing of met4 wider than 3 um
    "capm.1": 1000,      # capm width
    "capm.2a": 840,      # capm spacing
    "capm.2b": 1200,     # spacing of met3 bottom plates
    "capm.3": 140,       # met3 around capm
    "capm.4": 140,       # capm around a via3 cut
    "capm.5": 140,       # capm to a via3 cut outside it
    "capm.8": 140,       # capm to a via2 cut
    "capm.11": 1340,     # capm to unrelated met3 (Magic's value, KLayout asks 500)
    "cap2m.2a": 840,     # capm2 spacing
    "cap2m.3": 140,      # met4 around capm2
    "cap2m.4": 10,       # capm2 around its contact
    "cap2m.11": 1340,    # capm2 to unrelated met4
    "m5.1": 1600,        # met5 width
    "m5.2": 1600,        # met5 spacing
    "licon.1c": 2000,    # contact slot length in a precision resistor
    "poly.9": 480,       # precision resistor to other poly
    "rpm.1b": 350,       # narrowest precision resistor
    "via4.1": 800,       # via4 size
    "via4.2": 800,       # via4 spacing
    "via4.4": 190,       # met4 around via4
    "m5.3": 310,         # met5 around via4
    "lu.2": 15000,       # n+ diffusion to the nearest p+ tap
}

WIDE_METAL = 3000

# cut arrays that Magic writes inside a drawn contact area: border, size, space
CUTS = {
    NDIFF_CONTACT: (0, 170, 170),
    PTAP_CONTACT: (0, 170, 170),
    NTAP_CONTACT: (0, 170, 170),
    PDIODE_CONTACT: (0, 170, 170),
    NDIODE_CONTACT: (0, 170, 170),
    POLY_CONTACT: (0, 170, 170),
    MCON: (0, 170, 190),
    VIA1: (55, 150, 170),
    VIA2: (40, 200, 200),
    VIA3: (60, 200, 200),
    VIA4: (190, 800, 800),
}

# layer thickness, um, from the kit's process stack (the height section of
# its Magic technology)
THICKNESS_UM = {LI: 0.1, MET1: 0.36, MET2: 0.36, MET3: 0.845, MET4: 0.845, MET5: 1.26}

# contact resistance per cut, Ohm, as the kit's Magic extraction counts it
CUT_OHMS = {NDIFF_CONTACT: 185.0, PTAP_CONTACT: 585.0, POLY_CONTACT: 152.0,
            NTAP_CONTACT: 185.0, PDIODE_CONTACT: 585.0, NDIODE_CONTACT: 185.0,
            MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41, VIA4: 0.38}

# sheet resistance, Ohm per square, as the kit's Magic extraction counts it
SHEET_OHMS = {POLY: 48.2, LI: 12.8, MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047,
              MET5: 0.029}

NFET = "sky130_fd_pr__nfet_01v8"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_path(name=KIT):
    """Folder of the named kit under PDK_ROOT (sky130A only)."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported, only {KIT}")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} not found under {path.parent}")
    return path


def magicrc(name=KIT):
    path = kit_path(name) / "libs.tech" / "magic" / f"{name}.magicrc"
    if not path.is_file():
        raise KitError(f"Magic set-up {path} not found")
    return path


def model_library(name=KIT):
    path = kit_path(name) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library {path} not found")
    return path


def cut_count(length, layer):
    """Cuts that Magic places along one side of a contact area of this length."""
    border, size, space = CUTS[layer]
    usable = length - 2 * border
    if usable < size:
        return 0
    return (usable - size) // (size + space) + 1
