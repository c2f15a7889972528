import re

import klayout.db as db
import pytest

from gasketpad import clamp_sizing, ngspice, pad_sizing, tech
from gasketpad.cells import ain, clamp
from gasketpad.magic import Layout
from gasketpad.primitives import poly_resistor
from gasketpad.primitives.poly_resistor import ResistorError

from extracted_netlist import kit_devices

DECK = """* kit poly resistor segments, each on its own ideal source
.lib {models} tt
{elements}
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
{measures}
.endc
.end
"""

# The short segments run at 10 mV, because at 1 V the model's voltage
# coefficient lowers a short xhigh segment by about 9 %. They hold the heads
# and the narrow width term, which are lost in the body of a long segment.
SEGMENTS = [("long_xhigh", "xhigh", 690, 10000, 1.0), ("long_high", "high", 690, 10000, 1.0),
            ("short_xhigh", "xhigh", 690, 510, 0.01), ("short_high", "high", 690, 510, 0.01),
            ("narrow_xhigh", "xhigh", 350, 510, 0.01)]


def drawn(kind="xhigh", width_nm=690, total_nm=10000, max_segment_nm=10000):
    layout = Layout("res")
    return layout, poly_resistor.draw(layout, 0, 0, kind, width_nm, total_nm, max_segment_nm)


def inside(rect, outer):
    return outer.x0 <= rect.x0 and rect.x1 <= outer.x1 and outer.y0 <= rect.y0 and rect.y1 <= outer.y1


@pytest.mark.parametrize("kind, width, name", [("xhigh", 690, "sky130_fd_pr__res_xhigh_po_0p69"),
                                               ("xhigh", 350, "sky130_fd_pr__res_xhigh_po_0p35"),
                                               ("high", 5730, "sky130_fd_pr__res_high_po_5p73")])
def test_kit_device_names(kind, width, name):
    assert poly_resistor.kit_device(kind, width) == name


def test_kit_width_is_accepted():
    layout, resistor = drawn(width_nm=690)
    assert resistor.width_nm == 690
    assert [body.width for body in layout.on(tech.XHIGH_RES)] == [690]


@pytest.mark.parametrize("width", [700, 690.0])
def test_width_off_the_kit_set_is_refused(width):
    with pytest.raises(ResistorError, match="kit's widths"):
        drawn(width_nm=width)
    with pytest.raises(ResistorError, match="kit's widths"):
        poly_resistor.kit_device("xhigh", width)
    with pytest.raises(ResistorError, match="kit's widths"):
        poly_resistor.ohms("xhigh", width, 10000)


def test_unknown_kind_is_refused():
    with pytest.raises(ResistorError, match="kind 'medium'"):
        drawn(kind="medium")


def test_segment_at_minimum_is_accepted():
    layout, resistor = drawn(total_nm=510, max_segment_nm=510)
    assert resistor.segment_length_nm == 510
    assert [body.height for body in layout.on(tech.XHIGH_RES)] == [350]


@pytest.mark.parametrize("total, limit", [(505, 505), (1010, 505)])
def test_segment_one_grid_step_under_minimum_is_refused(total, limit):
    with pytest.raises(ResistorError, match="under the kit's 510 nm"):
        drawn(total_nm=total, max_segment_nm=limit)


@pytest.mark.parametrize("total, limit", [(10010, 5000), (10002, 6000)])
def test_length_that_does_not_split_is_refused(total, limit):
    with pytest.raises(ResistorError, match="does not split"):
        drawn(total_nm=total, max_segment_nm=limit)


@pytest.mark.parametrize("total, limit", [(0, 1000), (-5000, 1000), (10000.0, 5000), (10000, 0)])
def test_garbled_lengths_are_refused(total, limit):
    with pytest.raises(ResistorError, match="not a positive integer"):
        drawn(total_nm=total, max_segment_nm=limit)


@pytest.mark.parametrize("total, segments", [(50000, 2), (50010, 3), (60000, 3)])
def test_long_resistor_is_split_into_fewest_segments(total, segments):
    layout, resistor = drawn(total_nm=total, max_segment_nm=25000)
    bodies = sorted(layout.on(tech.XHIGH_RES), key=lambda rect: rect.x0)
    assert resistor.segments == len(bodies) == segments
    assert resistor.segment_length_nm == total // segments
    assert all(body.height == total // segments - 160 for body in bodies)
    assert [body.x0 for body in bodies] == [index * (690 + 480) for index in range(segments)]
    assert resistor.bbox == layout.bbox()


@pytest.mark.parametrize("segments", [3, 4])
def test_terminals_and_jumpers_on_met1(segments):
    layout, resistor = drawn(total_nm=segments * 5000, max_segment_nm=5000)
    metal = layout.on(tech.MET1)
    bodies = sorted(layout.on(tech.XHIGH_RES), key=lambda rect: rect.x0)
    first, last = resistor.ends
    assert first in metal and last in metal
    assert first.y1 < bodies[0].y0 and first.x0 > bodies[0].x0 and first.x1 < bodies[0].x1
    assert last.x0 > bodies[-1].x0 and last.x1 < bodies[-1].x1
    assert (last.y0 > bodies[-1].y1) == (segments % 2 == 1)

    # a jumper spans two neighbouring bodies, at the top first, then alternately
    jumpers = []
    for rect in metal:
        spanned = [index for index, body in enumerate(bodies) if rect.x0 < body.x1 and body.x0 < rect.x1]
        if len(spanned) > 1:
            jumpers.append((spanned, "top" if rect.y0 > bodies[0].y1 else "bottom"))
    expected = [([index, index + 1], "top" if index % 2 == 0 else "bottom") for index in range(segments - 1)]
    assert sorted(jumpers) == sorted(expected)

    # the terminals and the jumpers are separate pieces of met1
    pieces = db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in metal]).merged()
    assert pieces.count() == segments + 1
    assert all(inside(rect, resistor.bbox) for rect in metal)


@pytest.mark.parametrize("length, sheet", [(0, None), (10000.0, None), (10000, 0.0), (10000, -2000.0)])
def test_hand_value_of_garbled_input_is_refused(length, sheet):
    with pytest.raises(ResistorError, match="not"):
        poly_resistor.ohms("xhigh", 690, length, sheet)


def test_sheet_values_match_the_kit_parameter_sets():
    folder = tech.kit_path() / "libs.tech" / "combined" / "continuous"
    pattern = re.compile(r"sw_sky130_fd_pr__res_(x?high)_po_rs = \{([\d.]+)\+corner_factor\*(-?[\d.]+)\}")
    found = {}
    for corner in ("nom", "low", "high"):
        for match in pattern.finditer((folder / f"parameters_res_{corner}.spice").read_text()):
            found[(match[1], corner)] = float(match[2]) + float(match[3])
    assert len(found) == 6
    for (kind, corner), value in found.items():
        assert poly_resistor.SHEET_OHMS_PER_CORNER[kind][corner] == value


def test_hand_value_against_the_kit_model():
    elements, measures = [], []
    for name, kind, width, length, volts in SEGMENTS:
        elements += [f"V{name} {name} 0 {volts}",
                     f"X{name} {name} 0 0 {poly_resistor.kit_device(kind, width)} l={length / 1000}"]
        measures += [f"let {name} = -{volts}/i(v{name})", f"print {name}"]
    deck = DECK.format(models=tech.model_library(), elements="\n".join(elements),
                       measures="\n".join(measures))
    simulated = ngspice.run(deck, *(name for name, *_ in SEGMENTS))
    for (name, kind, width, length, _), ohms in zip(SEGMENTS, simulated):
        assert poly_resistor.ohms(kind, width, length) == pytest.approx(ohms, rel=0.02), name


# Rtimer and Riso in the signed-off cells

def extracted_ohms(cell, kind, width_nm):
    """Segment lengths in nm and their summed hand resistance, of one kit resistor in the cell's netlist."""
    lengths = [round(line.values["l"] * 1000)
               for line in kit_devices(cell, poly_resistor.kit_device(kind, width_nm))]
    return lengths, sum(poly_resistor.ohms(kind, width_nm, length) for length in lengths)


def test_rtimer_in_the_signed_off_clamp_is_the_drawn_and_sized_one():
    drawn = clamp.clamp_cell().resistor
    lengths, ohms = extracted_ohms("gp_clamp", clamp_sizing.RTIMER_KIND, clamp_sizing.RTIMER_WIDTH_NM)
    assert lengths == [drawn.segment_length_nm] * drawn.segments
    timer = clamp_sizing.timer()
    assert sum(lengths) == timer.rtimer_length_nm
    assert ohms == pytest.approx(timer.rtimer_ohms["nom"], rel=1e-9)


def test_riso_in_the_signed_off_pad_is_the_drawn_and_sized_one():
    drawn = ain.pad_cell().resistor
    lengths, ohms = extracted_ohms("gp_ain", pad_sizing.RISO_KIND, pad_sizing.RISO_WIDTH_NM)
    assert lengths == [drawn.segment_length_nm] * drawn.segments == [pad_sizing.RISO_LENGTH_NM]
    assert ohms == pytest.approx(pad_sizing.riso_ohms(), rel=1e-9)


def test_missing_netlist_or_device_line_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        kit_devices("gp_clamp", poly_resistor.kit_device("xhigh", 690), tmp_path)
    (tmp_path / "gp_clamp.spice").write_text("* no devices\n.subckt gp_clamp VDD VSS\n.ends\n")
    with pytest.raises(AssertionError, match="no sky130_fd_pr__res_xhigh_po_0p69 line"):
        kit_devices("gp_clamp", poly_resistor.kit_device("xhigh", 690), tmp_path)
