from collections import defaultdict

import klayout.db as db
import pytest

from gasketpad import pad_sizing, tech
from gasketpad.build import write_cell
from gasketpad.magic import Layout, Rect
from gasketpad.primitives import diode_strip, guard_ring
from gasketpad.primitives.diode_strip import DiodeError

from extracted_netlist import kit_devices

# blocks of the written cell: kind, strips, length and width
BLOCKS = [("p", 2, 5000, 500),
          ("n", 3, 3000, 250),
          ("p", 1, 290, 250)]
# the kit's difftap.11, p+ tap to n-well
PTAP_TO_WELL_NM = 130


def drawn(kind="p", strips=2, length_nm=5000, width_nm=500, well=True):
    layout = Layout("diodes")
    return layout, diode_strip.draw(layout, 0, 0, kind, strips, length_nm, width_nm, well)


def tap_facing_edge_nm(block):
    """Length of the strips' long edges that face a tap finger at the least spacing."""
    total = 0
    for strip in block.strip_rects:
        for tap in block.tap_rects:
            if tap.x1 + diode_strip.SPACING_NM == strip.x0 or strip.x1 + diode_strip.SPACING_NM == tap.x0:
                total += max(0, min(strip.y1, tap.y1) - max(strip.y0, tap.y0))
    return total


def test_kit_device_names():
    assert diode_strip.kit_device("p") == "sky130_fd_pr__diode_pd2nw_05v5"
    assert diode_strip.kit_device("n") == "sky130_fd_pr__diode_pw2nd_05v5"


def test_unknown_kind_is_refused():
    assert issubclass(DiodeError, ValueError)
    with pytest.raises(DiodeError, match="kind 'pn'"):
        drawn(kind="pn")
    with pytest.raises(DiodeError, match="kind 'pn'"):
        diode_strip.geometry("pn", 2, 5000, 500)
    with pytest.raises(DiodeError, match="kind 'pn'"):
        diode_strip.kit_device("pn")


@pytest.mark.parametrize("strips", [0, -1, 1.0, True])
def test_garbled_strip_count_is_refused(strips):
    with pytest.raises(DiodeError, match="strip count"):
        drawn(strips=strips)


def test_one_strip_is_accepted():
    layout, block = drawn(strips=1)
    assert len(layout.on(tech.PDIODE)) == 1
    assert len(layout.on(tech.NTAP)) == 2


def test_width_at_the_least_is_accepted():
    layout, block = drawn(width_nm=250)
    assert [strip.width for strip in layout.on(tech.PDIODE)] == [250, 250]
    assert diode_strip.MIN_WIDTH_NM == tech.RULES["licon.1"] + 2 * tech.RULES["licon.5a"] == 250


@pytest.mark.parametrize("kind", ["p", "n"])
def test_width_one_grid_step_under_the_least_is_refused(kind):
    with pytest.raises(DiodeError, match="width 245 nm is under the kit's 250 nm"):
        drawn(kind=kind, width_nm=245)


def test_length_at_the_least_is_accepted():
    layout, block = drawn(length_nm=290)
    assert [strip.height for strip in layout.on(tech.PDIODE)] == [290, 290]


def test_length_one_grid_step_under_the_least_is_refused():
    with pytest.raises(DiodeError, match="length 285 nm is under the kit's 290 nm"):
        drawn(length_nm=285)


@pytest.mark.parametrize("length, width, message", [(5002, 500, "length 5002 nm is off"),
                                                    (5000, 502, "width 502 nm is off"),
                                                    (5000.0, 500, "length 5000.0 is not"),
                                                    (5000, None, "width None is not")])
def test_size_off_the_grid_or_garbled_is_refused(length, width, message):
    with pytest.raises(DiodeError, match=message):
        drawn(length_nm=length, width_nm=width)


def test_tap_facing_edge_of_a_small_block():
    # 2 strips of 5 um by 0.5 um, both long edges of each facing a tap: 4 x 5 um
    layout, block = drawn("p", 2, 5000, 500)
    assert tap_facing_edge_nm(block) == 20000
    assert diode_strip.geometry("p", 2, 5000, 500).tap_facing_edge_um == 20.0


def test_tap_facing_edge_counts_only_taps_at_the_least_spacing():
    layout, block = drawn("p", 2, 5000, 500)
    block.tap_rects[0] = block.tap_rects[0].moved(-tech.GRID, 0)
    assert tap_facing_edge_nm(block) == 15000


@pytest.mark.parametrize("kind, diode, tap", [("p", tech.PDIODE, tech.NTAP), ("n", tech.NDIODE, tech.PTAP)])
def test_fingers_alternate_from_tap_to_tap(kind, diode, tap):
    layout, block = drawn(kind, 3, 4000, 300)
    assert layout.on(diode) == block.strip_rects
    assert layout.on(tap) == block.tap_rects
    fingers = sorted(block.strip_rects + block.tap_rects, key=lambda rect: rect.x0)
    assert [rect in block.tap_rects for rect in fingers] == [True, False] * 3 + [True]
    assert all(second.x0 - first.x1 == tech.RULES["difftap.3"] for first, second in zip(fingers, fingers[1:]))
    assert all(rect.width == 410 for rect in block.tap_rects)
    assert all(rect.width == 300 and rect.height == 4000 for rect in block.strip_rects)
    assert tap_facing_edge_nm(block) == 3 * 2 * 4000


@pytest.mark.parametrize("kind, strips, length, width", [("p", 2, 5000, 500), ("n", 4, 10000, 255),
                                                         ("p", 1, 290, 250)])
def test_geometry_agrees_with_the_drawn_block(kind, strips, length, width):
    layout, block = drawn(kind, strips, length, width, well=False)
    shape = diode_strip.geometry(kind, strips, length, width)
    assert block.bbox == layout.bbox() == Rect(0, 0, shape.width_nm, shape.height_nm)
    assert len(block.strip_rects) == strips and len(block.tap_rects) == strips + 1
    assert shape.area_um2 * 1e6 == sum(rect.width * rect.height for rect in block.strip_rects)
    assert shape.perimeter_um * 1e3 == sum(2 * (rect.width + rect.height) for rect in block.strip_rects)
    assert shape.tap_facing_edge_um * 1e3 == tap_facing_edge_nm(block)
    assert block.well is None and not layout.on(tech.NWELL)


def test_p_block_well_covers_its_diffusion():
    layout, block = drawn("p", 2, 5000, 500)
    assert layout.on(tech.NWELL) == [block.well]
    # the kit's difftap.8 and difftap.10, n-well around p+ diffusion and n+ tap
    for rect in block.strip_rects + block.tap_rects:
        assert block.well.x0 <= rect.x0 - 180 and rect.x1 + 180 <= block.well.x1
        assert block.well.y0 <= rect.y0 - 180 and rect.y1 + 180 <= block.well.y1
    assert drawn("n")[1].well is None


def region(rects):
    return db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects]).merged()


@pytest.mark.parametrize("kind", ["p", "n"])
def test_combs_reach_their_own_bus_and_never_touch(kind):
    layout, block = drawn(kind, 3, 4000, 250)
    metal = region(layout.on(tech.MET1))
    assert metal.count() == 2
    strip_comb = metal.interacting(region([block.strip_bus]))
    tap_comb = metal.interacting(region([block.tap_bus]))
    assert strip_comb.count() == tap_comb.count() == 1
    assert block.strip_bus.y0 > max(rect.y1 for rect in block.strip_rects)
    assert block.tap_bus.y1 < min(rect.y0 for rect in block.tap_rects)
    cuts = layout.on(tech.MCON)
    for fingers, comb in ((block.strip_rects, strip_comb), (block.tap_rects, tap_comb)):
        for finger in fingers:
            own = [cut for cut in cuts if cut.x0 >= finger.x0 and cut.x1 <= finger.x1]
            assert len(own) == 1
            assert (region(own) - comb).is_empty()


def place(layout):
    """The three blocks of BLOCKS in a row, each in its own guard ring."""
    blocks, x, last = [], 0, None
    for kind, strips, length, width in BLOCKS:
        if last is not None:
            edge = last.well.x1 if isinstance(last, guard_ring.WellRing) else last.outer.x1
            x = edge + PTAP_TO_WELL_NM + guard_ring.RING_NM + guard_ring.CLEARANCE_NM
            if kind == "p":
                x += tech.RULES["difftap.10"]
        block = diode_strip.draw(layout, x, 0, kind, strips, length, width, well=False)
        last = (guard_ring.ntap_ring if kind == "p" else guard_ring.ptap_ring)(layout, block.bbox)
        blocks.append(block)
    return blocks


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    layout = Layout("gp_diode_test")
    blocks = place(layout)
    return blocks, write_cell(layout, tmp_path_factory.mktemp("diodes"))


def test_contact_counts_match_the_written_cuts(written):
    blocks, gds = written
    library = db.Layout()
    library.read(str(gds))
    top = library.top_cell()
    scale = round(1 / library.dbu / 1000)
    cuts = db.Region(top.begin_shapes_rec(library.layer(66, 44)))
    cuts.merged_semantics = False

    def inside(rects):
        boxes = db.Region([db.Box(rect.x0 * scale, rect.y0 * scale, rect.x1 * scale, rect.y1 * scale)
                           for rect in rects])
        return cuts.inside(boxes).count()

    for block, (kind, strips, length, width) in zip(blocks, BLOCKS):
        shape = diode_strip.geometry(kind, strips, length, width)
        assert (inside(block.strip_rects), inside(block.tap_rects)) == (shape.strip_contacts,
                                                                         shape.tap_contacts)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_wide_strips_and_taps_are_contacted_across(tmp_path, kind):
    layout = Layout(f"gp_wide_{kind}")
    block = diode_strip.draw(layout, 0, 0, kind, 2, 3000, 1610, well=False, tap_nm=1610)
    (guard_ring.ntap_ring if kind == "p" else guard_ring.ptap_ring)(layout, block.bbox)
    library = db.Layout()
    library.read(str(write_cell(layout, tmp_path)))
    cuts = db.Region(library.top_cell().begin_shapes_rec(library.layer(66, 44)))
    cuts.merged_semantics = False

    def inside(rects):
        return cuts.inside(db.Region([db.Box(r.x0, r.y0, r.x1, r.y1) for r in rects])).count()

    shape = diode_strip.geometry(kind, 2, 3000, 1610, tap_nm=1610)
    assert shape.strip_contacts == 2 * 5 * 8
    assert (inside(block.strip_rects), inside(block.tap_rects)) == (shape.strip_contacts,
                                                                     shape.tap_contacts)


def test_tap_under_its_least_width_is_refused():
    with pytest.raises(DiodeError, match="tap width"):
        diode_strip.geometry("p", 2, 3000, 1610, tap_nm=diode_strip.TAP_NM - tech.GRID)


# the diodes in the signed-off gp_ain

def test_each_strip_of_the_signed_off_pad_is_one_kit_diode_of_the_sized_shape():
    pad = pad_sizing.pad()
    # name: kind, anode, cathode, strips, length, width, hand shape
    blocks = {"dp": ("p", "PAD", "VDD", pad.dp_strips, pad_sizing.DIODE_LENGTH_NM, pad.dp_width_nm, pad.dp),
              "dn": ("n", "VSS", "PAD", pad.dn_strips, pad_sizing.DIODE_LENGTH_NM, pad.dn_width_nm, pad.dn),
              "dp2": ("p", "CORE", "VDD", 1, pad_sizing.SECONDARY_LENGTH_NM, pad_sizing.DIODE_STRIP_NM, pad.dp2),
              "dn2": ("n", "VSS", "CORE", 1, pad_sizing.SECONDARY_LENGTH_NM, pad_sizing.DIODE_STRIP_NM, pad.dn2)}
    found = defaultdict(list)
    for kind in ("p", "n"):
        for line in kit_devices("gp_ain", diode_strip.kit_device(kind)):
            found[(kind,) + line.nets].append((line.values["area"], line.values["perim"]))
    assert sorted(found) == sorted((kind, anode, cathode) for kind, anode, cathode, *_ in blocks.values())
    for name, (kind, anode, cathode, strips, length, width, shape) in blocks.items():
        strips_found = found[(kind, anode, cathode)]
        assert len(strips_found) == strips, name
        assert all(area == pytest.approx(length * width / 1e6, rel=1e-9) for area, _ in strips_found), name
        assert sum(area for area, _ in strips_found) == pytest.approx(shape.area_um2, rel=1e-9), name
        perimeter_um = sum(perimeter for _, perimeter in strips_found)
        assert perimeter_um == pytest.approx(shape.perimeter_um, rel=1e-9), name
