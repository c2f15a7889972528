"""Precision poly resistors of the kit's fixed widths, in straight segments joined on met1."""

from dataclasses import dataclass

from .. import tech
from ..magic import Layout, Rect

RULES = tech.RULES


WIDTHS_NM = (350, 690, 1410, 2850, 5730)
BODY_LAYERS = {"xhigh": tech.XHIGH_RES, "high": tech.HIGH_RES}
DEVICES = {"xhigh": "sky130_fd_pr__res_xhigh_po", "high": "sky130_fd_pr__res_high_po"}

# Magic cuts the contact slots li.5 inside each end contact, and the kit's l
# runs from slot to slot, so the drawn body is shorter than l by one border at
# each end.
SLOT_BORDER_NM = RULES["li.5"]
BODY_OFFSET_NM = 2 * SLOT_BORDER_NM
END_NM = RULES["licon.1c"] + 2 * SLOT_BORDER_NM
SEGMENT_SPACING_NM = RULES["poly.9"]
# The kit's own layouts allow l down to 500 nm, but Magic holds the body
# length to the narrowest resistor width as well, so take the larger.
KIT_MIN_LENGTH_NM = 500
MIN_SEGMENT_NM = max(KIT_MIN_LENGTH_NM, RULES["rpm.1b"] + BODY_OFFSET_NM)

# body sheet resistance, Ohm per square, of the kit's resistor parameter sets
SHEET_OHMS_PER_CORNER = {
    "xhigh": {"nom": 2000.0, "low": 1700.0, "high": 2300.0},
    "high": {"nom": 325.0, "low": 277.0, "high": 370.0},
}

# Fitted terms of the kit's scalable models, in um and Ohm. Each head is
# head_ohm_um / (weff + head_width_um), and the body spans l + length_delta.
MODEL = {
    "xhigh": {"heads": 2, "head_ohm_um": 188.2, "head_width_um": 1.41,
              "width_delta": -0.056, "length_delta": -0.0592},
    "high": {"heads": 1, "head_ohm_um": 345.8312, "head_width_um": 0.1558,
             "width_delta": -0.001, "length_delta": 0.247},
}
# narrow resistors lose width to current crowding below this width
CROWDING_WIDTH_UM = 0.69
CROWDING_SLOPE = 0.0672


class ResistorError(ValueError):
    pass


@dataclass
class Resistor:
    ends: tuple
    segments: int
    segment_length_nm: int
    width_nm: int
    kind: str
    bbox: Rect


def check_device(kind, width_nm):
    if kind not in BODY_LAYERS:
        raise ResistorError(f"resistor kind {kind!r} is not one of {sorted(BODY_LAYERS)}")
    if isinstance(width_nm, bool) or not isinstance(width_nm, int) or width_nm not in WIDTHS_NM:
        raise ResistorError(f"width {width_nm!r} nm is not one of the kit's widths {WIDTHS_NM}")


def kit_device(kind, width_nm):
    """Name of the fixed-width kit device, such as sky130_fd_pr__res_xhigh_po_0p69."""
    check_device(kind, width_nm)
    whole, fraction = divmod(width_nm, 1000)
    return f"{DEVICES[kind]}_{whole}p{fraction // 10:02d}"


def ohms(kind, width_nm, length_nm, sheet_ohms=None):
    """One segment of kit l `length_nm` by the kit model's equations.

    The heads are taken at their nominal value, and the model's voltage and
    temperature terms are left out.
    """
    check_device(kind, width_nm)
    if isinstance(length_nm, bool) or not isinstance(length_nm, int) or length_nm <= 0:
        raise ResistorError(f"length {length_nm!r} is not a positive integer nm value")
    if sheet_ohms is None:
        sheet_ohms = SHEET_OHMS_PER_CORNER[kind]["nom"]
    if not sheet_ohms > 0:
        raise ResistorError(f"sheet resistance {sheet_ohms!r} Ohm is not positive")
    model = MODEL[kind]
    width, length = width_nm / 1000, length_nm / 1000
    weff = width + model["width_delta"] - CROWDING_SLOPE * max(CROWDING_WIDTH_UM - width, 0.0)
    head = model["head_ohm_um"] / (weff + model["head_width_um"])
    return model["heads"] * head + sheet_ohms * (length + model["length_delta"]) / weff


def split(total_length_nm, max_segment_nm):
    """Fewest equal segments within the limit, each a whole number of grid steps."""
    for value, what in ((total_length_nm, "length"), (max_segment_nm, "segment limit")):
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ResistorError(f"{what} {value!r} is not a positive integer nm value")
    segments = -(-total_length_nm // max_segment_nm)
    length, rest = divmod(total_length_nm, segments)
    if rest or length % tech.GRID:
        raise ResistorError(f"{total_length_nm} nm does not split into {segments} equal segments "
                            f"on the {tech.GRID} nm grid")
    if length < MIN_SEGMENT_NM:
        raise ResistorError(f"segment length {length} nm is under the kit's {MIN_SEGMENT_NM} nm")
    return segments, length


def draw(layout: Layout, x, y, kind, width_nm, total_length_nm, max_segment_nm):
    """Paint the resistor with its lower left corner at (x, y)."""
    check_device(kind, width_nm)
    segments, length = split(total_length_nm, max_segment_nm)
    body = length - BODY_OFFSET_NM
    pitch = width_nm + SEGMENT_SPACING_NM
    top = y + 2 * END_NM + body

    # segments and their end pads
    pads = []
    for index in range(segments):
        x0 = x + index * pitch
        x1 = x0 + width_nm
        layout.paint(BODY_LAYERS[kind], Rect(x0, y + END_NM, x1, top - END_NM))
        ends = []
        for contact in (Rect(x0, y, x1, y + END_NM), Rect(x0, top - END_NM, x1, top)):
            layout.paint(tech.RES_CONTACT, contact)
            cuts = contact.grown(-SLOT_BORDER_NM)
            layout.paint(tech.MCON, cuts)
            pad = layout.paint(tech.MET1, cuts.grown(RULES["m1.5"]))
            ends.append(pad)
        pads.append(ends)

    # jumpers, first at the top, then alternately at the bottom
    for index in range(segments - 1):
        side = 1 - index % 2
        left, right = pads[index][side], pads[index + 1][side]
        layout.paint(tech.MET1, Rect(left.x0, left.y0, right.x1, right.y1))

    # an odd count ends at the top
    last = pads[-1][segments % 2]
    bbox = Rect(x, y, x + segments * pitch - SEGMENT_SPACING_NM, top)
    return Resistor((pads[0][0], last), segments, length, width_nm, kind, bbox)
