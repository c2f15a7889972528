import klayout.db as db
import pytest

from gasketpad import clamp_sizing, ngspice, tech
from gasketpad.build import write_cell
from gasketpad.cells import clamp
from gasketpad.magic import Layout, Rect
from gasketpad.primitives import mim_array
from gasketpad.primitives.mim_array import MimError

from extracted_netlist import kit_devices

RULES = tech.RULES
STRAP = mim_array.STRAP_MIN_NM


def column(first_height, gap, second_height=6000, width=12000):
    """Two plates one above the other, and a strap across their gap."""
    first = Rect(0, 0, width, first_height)
    second = Rect(0, first_height + gap, width, first_height + gap + second_height)
    strap = Rect(0, first_height - 2000, STRAP, first_height + gap + 2000)
    return first, second, strap


def region(rects):
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def inside(inner, outer, by=0):
    return (inner.x0 - outer.x0 >= by and inner.y0 - outer.y0 >= by
            and outer.x1 - inner.x1 >= by and outer.y1 - inner.y1 >= by)


# plate size and spacing

@pytest.mark.parametrize("plate", [Rect(0, 0, 995, 2000), Rect(0, 0, 2000, 995)])
def test_plate_one_grid_step_under_capm1_is_refused(plate):
    with pytest.raises(MimError, match="capm.1"):
        mim_array.draw(Layout("narrow"), [plate])


def test_plate_at_capm1_is_accepted():
    array = mim_array.draw(Layout("least"), [Rect(0, 0, RULES["capm.1"], RULES["capm.1"])])
    assert array.plates == [Rect(0, 0, 1000, 1000)]


@pytest.mark.parametrize("order", [1, -1])
def test_plates_one_grid_step_under_capm2a_are_refused(order):
    first, second, strap = column(8000, RULES["capm.2a"] - tech.GRID)
    with pytest.raises(MimError, match="capm.2a"):
        mim_array.draw(Layout("close"), [first, second][::order], [strap])


@pytest.mark.parametrize("order", [1, -1])
def test_plates_at_capm2a_are_accepted(order):
    first, second, strap = column(8000, RULES["capm.2a"])
    array = mim_array.draw(Layout("spaced"), [first, second][::order], [strap])
    assert len(array.tops) == 2


@pytest.mark.parametrize("step, refused", [(590, True), (595, False)])
def test_diagonal_plates_are_spaced_by_their_corners(step, refused):
    # 590 nm each way is 834 nm corner to corner, 595 nm is 841 nm
    first = Rect(0, 0, 5000, 5000)
    second = Rect(5000 + step, 5000 + step, 10000 + step, 10000 + step)
    strap = Rect(2000, 2000, 8000 + step, 8000 + step)
    if refused:
        with pytest.raises(MimError, match="capm.2a"):
            mim_array.draw(Layout("corner"), [first, second], [strap])
    else:
        mim_array.draw(Layout("corner"), [first, second], [strap])


@pytest.mark.parametrize("second", [Rect(4000, 4000, 9000, 9000), Rect(5000, 0, 10000, 5000),
                                    Rect(0, 0, 5000, 5000)])
def test_touching_or_overlapping_plates_are_refused(second):
    with pytest.raises(MimError, match="touch or overlap"):
        mim_array.draw(Layout("overlap"), [Rect(0, 0, 5000, 5000), second],
                       [Rect(0, 0, 10000, 5000)])


@pytest.mark.parametrize("plate", [(0, 0, 5002, 5000), (0, 0, 5000), (0, 0, 5000.0, 5000),
                                   (5000, 0, 0, 5000)])
def test_plate_off_the_grid_or_garbled_is_refused(plate):
    with pytest.raises(MimError, match="no box on the grid"):
        mim_array.draw(Layout("garbled"), [plate])


def test_plate_given_as_numbers_is_drawn():
    array = mim_array.draw(Layout("numbers"), [(0, 0, 5000, 5000)])
    assert array.plates == [Rect(0, 0, 5000, 5000)]


def test_no_plates_is_refused():
    with pytest.raises(MimError, match="no plates"):
        mim_array.draw(Layout("empty"), [])


# straps

def test_strap_one_grid_step_under_its_width_is_refused():
    first, second, _ = column(8000, 1000)
    strap = Rect(0, 6000, STRAP - tech.GRID, 11000)
    with pytest.raises(MimError, match="strap"):
        mim_array.draw(Layout("thin"), [first, second], [strap])


def test_strap_at_its_width_is_accepted():
    first, second, _ = column(8000, 1000)
    mim_array.draw(Layout("strap"), [first, second], [Rect(0, 6000, STRAP, 11000)])


def test_tops_left_apart_are_refused():
    first, second, _ = column(8000, 1000)
    with pytest.raises(MimError, match="do not join"):
        mim_array.draw(Layout("apart"), [first, second])


def test_strap_short_of_the_second_top_is_refused():
    first, second, _ = column(8000, 1000)
    top = second.y0 + mim_array.TOP_INSET_NM
    with pytest.raises(MimError, match="do not join"):
        mim_array.draw(Layout("short"), [first, second], [Rect(0, 5000, STRAP, top - tech.GRID)])
    mim_array.draw(Layout("reaches"), [first, second], [Rect(0, 5000, STRAP, top)])


def test_strap_meeting_a_top_at_its_corner_only_is_refused():
    first, second, _ = column(8000, 1000)
    corner = second.x1 - mim_array.TOP_INSET_NM
    strap = Rect(corner, 5000, corner + STRAP, second.y0 + mim_array.TOP_INSET_NM)
    with pytest.raises(MimError, match="do not join"):
        mim_array.draw(Layout("corner_strap"), [first, second], [strap])


# drawn geometry

@pytest.mark.parametrize("plate", [Rect(0, 0, 1000, 1000), Rect(0, 0, 12000, 8000),
                                   Rect(0, 0, 3760, 30000)])
def test_contacts_lie_in_the_plate_under_its_top(plate):
    layout = Layout("one")
    array = mim_array.draw(layout, [plate])
    contacts = layout.on(tech.MIMCAP_CONTACT)
    assert contacts
    # Magic writes via3 cuts at least via3.4 inside each contact area
    for contact in contacts:
        assert inside(contact, plate, RULES["capm.4"] - RULES["via3.4"])
        assert inside(contact, array.tops[0], RULES["m4.3"] - RULES["via3.4"])
    assert inside(plate, layout.on(tech.MET3)[0], RULES["capm.3"])
    assert all(contact.width <= mim_array.VIA_BLOCK_NM and contact.height <= mim_array.VIA_BLOCK_NM
               for contact in contacts)


def met3_pieces(layout):
    pieces = list(region(layout.on(tech.MET3)).each())
    return [piece.bbox() for piece in pieces]


def test_plates_just_inside_the_bottom_spacing_share_their_met3():
    near = RULES["capm.2b"] + 2 * RULES["capm.3"] - tech.GRID
    first, second, strap = column(8000, near)
    layout = Layout("shared")
    mim_array.draw(layout, [first, second], [strap])
    assert len(met3_pieces(layout)) == 1


def test_plates_at_the_bottom_spacing_keep_their_own_met3():
    far = RULES["capm.2b"] + 2 * RULES["capm.3"]
    first, second, strap = column(8000, far)
    layout = Layout("parted")
    mim_array.draw(layout, [first, second], [strap])
    assert len(met3_pieces(layout)) == 2


def test_joined_met3_leaves_no_close_piece():
    # the diagonal pair's shared met3 comes within capm.2b of the third
    # plate's, which lies far from both plates
    plates = [Rect(0, 10000, 10000, 20000), Rect(10600, 0, 20000, 9400),
              Rect(21300, 15000, 30000, 25000)]
    straps = [Rect(5000, 5000, 15000, 15000), Rect(9000, 16000, 25000, 20000)]
    layout = Layout("three")
    mim_array.draw(layout, plates, straps)
    assert region(layout.on(tech.MET3)).space_check(RULES["capm.2b"]).is_empty()


def test_bbox_holds_every_drawn_shape():
    first, second, strap = column(8000, 1000)
    layout = Layout("bounds")
    layout.paint(tech.MET2, Rect(-9000, -9000, -8000, -8000))
    array = mim_array.draw(layout, [first, second], [strap])
    assert array.bbox == Rect(-140, -140, 12140, 15140)


# capacitance

def test_plate_pf_of_a_30_um_plate_by_hand():
    plate = Rect(0, 0, 30000, 30000)
    assert mim_array.plate_pf(plate) == pytest.approx(2.0 * 30.15 * 30.15 / 1000, rel=1e-9)
    assert mim_array.plate_pf(plate) == pytest.approx(1.818, abs=5e-4)


def test_plate_pf_against_the_kit_model():
    deck = f"""* one cap_mim_m3_1 plate of 30 um by 30 um, capacitance from an AC run
.lib {tech.model_library()} tt
V1 top 0 dc 0 ac 1
XC1 top 0 {mim_array.DEVICE} w=30 l=30
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
ac lin 1 1meg 1meg
let plate_pf = -imag(i(v1)) / (2 * pi * 1e6) * 1e12
print plate_pf
.endc
.end
"""
    simulated = ngspice.run(deck, "plate_pf")
    assert mim_array.plate_pf(Rect(0, 0, 30000, 30000)) == pytest.approx(simulated, rel=0.02)


def test_plate_pf_takes_width_and_length_apart():
    assert mim_array.plate_pf(Rect(0, 0, 12000, 8000)) == pytest.approx(2.0 * 12.15 * 8.15 / 1000)
    assert mim_array.plate_pf(Rect(0, 0, 8000, 12000)) == mim_array.plate_pf(Rect(0, 0, 12000, 8000))


@pytest.mark.parametrize("plate", [Rect(0, 0, 1000, 1000), Rect(0, 0, 30000, 30000)])
def test_low_corner_below_nominal_below_high(plate):
    low, nominal, high = (mim_array.plate_pf(plate, corner) for corner in ("low", "nom", "high"))
    assert low < nominal < high
    assert mim_array.plate_pf(plate, "low") == pytest.approx(1.78 * (plate.width / 1000 + 0.055) ** 2 / 1000)
    assert mim_array.plate_pf(plate, "high") == pytest.approx(2.23 * (plate.width / 1000 + 0.245) ** 2 / 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_total_pf_adds_every_plate(order):
    plates = [Rect(0, 0, 12000, 8000), Rect(0, 9000, 12000, 15000)][::order]
    assert mim_array.total_pf(plates) == pytest.approx(2.0 * 12.15 * (8.15 + 6.15) / 1000)
    assert mim_array.total_pf(plates, "low") < mim_array.total_pf(plates, "high")


@pytest.mark.parametrize("corner", ["typical", "tt", ""])
def test_unknown_corner_is_refused(corner):
    with pytest.raises(MimError, match="corner"):
        mim_array.plate_pf(Rect(0, 0, 5000, 5000), corner)


# plates that fit a region

REGION = Rect(0, 0, 20000, 30000)
BANDS = [Rect(0, 8000, 20000, 9000), Rect(-500, 20000, 25000, 21500)]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_plates_between_two_bands(order):
    assert mim_array.fit_plates(REGION, BANDS[::order], 8000) == [
        Rect(0, 0, 20000, 8000), Rect(0, 9000, 20000, 20000), Rect(0, 21500, 20000, 30000)]


def test_fit_plates_drops_a_strip_one_grid_step_short():
    assert mim_array.fit_plates(REGION, BANDS, 8005) == [Rect(0, 9000, 20000, 20000),
                                                          Rect(0, 21500, 20000, 30000)]
    assert mim_array.fit_plates(REGION, BANDS, 8500) == [Rect(0, 9000, 20000, 20000),
                                                          Rect(0, 21500, 20000, 30000)]
    assert mim_array.fit_plates(REGION, BANDS, 8505) == [Rect(0, 9000, 20000, 20000)]


def test_fit_plates_with_overlapping_bands_and_a_band_outside():
    bands = [Rect(0, 8000, 20000, 9000), Rect(5000, 8500, 6000, 12000), Rect(0, 40000, 1000, 41000)]
    assert mim_array.fit_plates(REGION, bands, 1000) == [Rect(0, 0, 20000, 8000),
                                                          Rect(0, 12000, 20000, 30000)]


@pytest.mark.parametrize("band, strips", [
    (Rect(0, 10000, 20000, 10480), [(0, 9820), (10660, 30000)]),
    (Rect(0, 10000, 20000, 10485), [(0, 9825), (10665, 30000)]),
    (Rect(0, 10000, 20000, 10840), [(0, 10000), (10840, 30000)]),
    (Rect(0, 10000, 20000, 10845), [(0, 10000), (10845, 30000)])])
def test_fit_plates_widens_a_thin_band_to_capm2a(band, strips):
    fitted = mim_array.fit_plates(REGION, [band], 1000)
    assert [(strip.y0, strip.y1) for strip in fitted] == strips
    mim_array.draw(Layout("thin_band"), fitted, [Rect(0, 0, STRAP, 30000)])


@pytest.mark.parametrize("band, strips", [
    (Rect(0, -2000, 20000, -1000), [(0, 30000)]),
    (Rect(0, -2000, 20000, 1000), [(1000, 30000)]),
    (Rect(0, 29500, 20000, 32000), [(0, 29500)]),
    (Rect(0, 31000, 20000, 32000), [(0, 30000)])])
def test_fit_plates_with_a_band_at_or_past_the_region_edge(band, strips):
    fitted = mim_array.fit_plates(REGION, [band], 1000)
    assert [(strip.y0, strip.y1) for strip in fitted] == strips


def test_fit_plates_of_a_region_too_narrow_is_empty():
    assert mim_array.fit_plates(Rect(0, 0, 995, 30000), [], 1000) == []
    assert mim_array.fit_plates(Rect(0, 0, 1000, 30000), [], 1000) == [Rect(0, 0, 1000, 30000)]


def test_fit_plates_under_capm1_is_refused():
    with pytest.raises(MimError, match="capm.1"):
        mim_array.fit_plates(REGION, BANDS, 995)


def test_fitted_plates_are_drawn():
    layout = Layout("fitted")
    plates = mim_array.fit_plates(REGION, BANDS, 2000)
    strap = Rect(0, 0, STRAP, 30000)
    array = mim_array.draw(layout, plates, [strap])
    assert array.plates == plates


# the written cell

def pair_layout():
    layout = Layout("mim_pair")
    layout.paint(tech.MET3, Rect(-2000, -2000, 14000, 17000))
    first, second, _ = column(8000, 1000)
    strap = Rect(4000, 6000, 8000, 11000)
    array = mim_array.draw(layout, [first, second], [strap])
    return layout, array


def test_pair_gds_capm_is_the_plates(tmp_path):
    layout, array = pair_layout()
    written = db.Layout()
    written.read(str(write_cell(layout, tmp_path)))
    capm = db.Region(written.top_cell().begin_shapes_rec(written.find_layer(89, 44))).merged()
    assert (capm ^ region(array.plates)).is_empty()


# Ctimer in the signed-off gp_clamp

STACKED_DEVICE = "sky130_fd_pr__cap_mim_m3_2"


def extracted_plates(device):
    return [Rect(0, 0, round(line.values["w"] * 1000), round(line.values["l"] * 1000))
            for line in kit_devices("gp_clamp", device)]


def sizes(plates):
    return sorted((plate.width, plate.height) for plate in plates)


def test_ctimer_in_the_signed_off_clamp_is_the_drawn_and_sized_one():
    cell = clamp.clamp_cell()
    plates, stacked = extracted_plates(mim_array.DEVICE), extracted_plates(STACKED_DEVICE)
    assert sizes(plates) == sizes(cell.plates)
    assert sizes(stacked) == sizes(cell.stacked)
    extracted_pf = mim_array.total_pf(plates) + mim_array.total_pf(stacked)
    assert clamp_sizing.CTIMER_PF <= extracted_pf < clamp_sizing.CTIMER_PF * 1.01
