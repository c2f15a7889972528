import klayout.db as db
import pytest

from gasketpad import tech
from gasketpad.build import write_cell
from gasketpad.magic import Layout, Rect
from gasketpad.primitives import bond_pad
from gasketpad.primitives.bond_pad import PadError

ENCLOSURE = bond_pad.ENCLOSURE_NM
INSET = bond_pad.VIA_INSET_NM
BLOCK = bond_pad.VIA_BLOCK_NM


def inside(inner, outer, by=0):
    return (inner.x0 - outer.x0 >= by and inner.y0 - outer.y0 >= by
            and outer.x1 - inner.x1 >= by and outer.y1 - inner.y1 >= by)


def apart(first, second):
    return (first.x1 <= second.x0 or second.x1 <= first.x0
            or first.y1 <= second.y0 or second.y1 <= first.y0)


def region(rects):
    shapes = db.Region()
    for rect in rects:
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


# opening size and placement

def test_opening_one_grid_step_under_the_least_is_refused():
    with pytest.raises(PadError, match="under the least pad opening"):
        bond_pad.draw(Layout("small"), 0, 0, bond_pad.LEAST_OPENING_NM - tech.GRID)


def test_opening_at_the_least_is_accepted():
    pad = bond_pad.draw(Layout("least"), 0, 0, bond_pad.LEAST_OPENING_NM)
    assert pad.opening.width == pad.opening.height == 60000


def test_default_opening_is_60_um():
    pad = bond_pad.draw(Layout("default"), 0, 0)
    assert pad.opening == Rect(2700, 2700, 62700, 62700)


@pytest.mark.parametrize("opening", [0, -60000])
def test_empty_or_negative_opening_is_refused(opening):
    with pytest.raises(PadError, match="under the least pad opening"):
        bond_pad.draw(Layout("empty"), 0, 0, opening)


def test_opening_off_the_grid_is_refused():
    with pytest.raises(PadError, match="off the 5 nm grid"):
        bond_pad.draw(Layout("off"), 0, 0, 60002)


@pytest.mark.parametrize("opening", [60000.0, "60000", None, True])
def test_garbled_opening_is_refused(opening):
    with pytest.raises(PadError, match="not an integer nm value"):
        bond_pad.draw(Layout("garbled"), 0, 0, opening)


@pytest.mark.parametrize("x, y", [(3, 0), (0, -7), (0.0, 0)])
def test_corner_off_the_grid_is_refused(x, y):
    with pytest.raises(PadError, match="of the pad"):
        bond_pad.draw(Layout("corner"), x, y)


def test_refused_pad_paints_nothing():
    layout = Layout("refused")
    with pytest.raises(PadError):
        bond_pad.draw(layout, 0, 0, 59995)
    assert layout.shapes == []


# drawn geometry

PLACES = [(0, 0, 60000), (-12340, 5005, 60000), (100, 200, 72345), (0, 0, 80000)]


@pytest.mark.parametrize("x, y, opening", PLACES)
def test_met5_encloses_the_opening_by_its_border(x, y, opening):
    layout = Layout("enclosure")
    pad = bond_pad.draw(layout, x, y, opening)
    assert pad.metal5 == Rect(x, y, x + opening + 2 * ENCLOSURE, y + opening + 2 * ENCLOSURE)
    assert pad.opening == pad.metal5.grown(-ENCLOSURE)
    assert layout.on(tech.MET5) == [pad.metal5]
    assert layout.on(tech.GLASS) == [pad.opening]


@pytest.mark.parametrize("x, y, opening", PLACES)
def test_met4_lies_under_the_border_below_the_opening(x, y, opening):
    layout = Layout("strip")
    pad = bond_pad.draw(layout, x, y, opening)
    assert layout.on(tech.MET4) == [pad.metal4]
    assert inside(pad.metal4, pad.metal5)
    assert (pad.metal4.x0, pad.metal4.y0, pad.metal4.x1) == (pad.metal5.x0, pad.metal5.y0, pad.metal5.x1)
    assert pad.metal4.y1 == pad.opening.y0


@pytest.mark.parametrize("x, y, opening", PLACES)
def test_via_blocks_lie_inside_met4_and_met5_and_off_the_opening(x, y, opening):
    layout = Layout("vias")
    pad = bond_pad.draw(layout, x, y, opening)
    blocks = sorted(layout.on(tech.VIA4), key=lambda rect: rect.x0)
    assert blocks
    for block in blocks:
        assert block.width == block.height == BLOCK
        assert inside(block, pad.metal4, INSET)
        assert inside(block, pad.metal5, INSET)
        assert apart(block.grown(INSET), pad.opening)
    gaps = [second.x0 - first.x1 for first, second in zip(blocks, blocks[1:])]
    assert all(gap == bond_pad.VIA_GAP_NM for gap in gaps)
    assert len({block.y0 for block in blocks}) == 1


@pytest.mark.parametrize("opening, count", [(60000, 40), (72345, 48), (80000, 53)])
def test_via_block_count_fills_the_strip(opening, count):
    # (side - 2 * 120 + 420) // 1600 blocks, with side = opening + 5400
    layout = Layout("count")
    bond_pad.draw(layout, 0, 0, opening)
    assert len(layout.on(tech.VIA4)) == count


def test_via_blocks_hold_the_kit_cut_rules():
    rules = tech.RULES
    assert BLOCK - 2 * rules["via4.4"] == rules["via4.1"]
    assert bond_pad.VIA_GAP_NM + 2 * rules["via4.4"] == rules["via4.2"]
    assert INSET + rules["via4.4"] == rules["m5.3"]


def test_bbox_is_the_met5():
    layout = Layout("bounds")
    pad = bond_pad.draw(layout, -500, 1000)
    assert pad.bbox == pad.metal5 == layout.bbox()


# capacitance

def kit_capacitance(layer, plane):
    """defaultareacap and defaultperimeter lines of a layer in the ngspice() extract style."""
    lines = (tech.kit_path() / "libs.tech" / "magic" / f"{tech.KIT}.tech").read_text().splitlines()
    variants, found = "()", {}
    for line in lines[lines.index("extract") + 1:]:
        fields = line.split()
        if fields == ["end"]:
            break
        if fields[:1] == ["variants"]:
            variants = fields[1]
        elif variants == "*" or "()" in variants.split(","):
            if fields[:1] in (["defaultareacap"], ["defaultperimeter"]) and fields[1:3] == [layer, plane]:
                found.setdefault(fields[0], []).append(float(fields[3]))
    return found


def test_met5_values_match_the_kit_extract_style():
    assert kit_capacitance("allm5", "metal5") == {"defaultareacap": [bond_pad.AREA_AF_PER_UM2],
                                                 "defaultperimeter": [bond_pad.FRINGE_AF_PER_UM]}


def test_metal5_substrate_ff_of_the_60_um_pad_by_hand():
    # met5 of 65.4 um a side: 4277.16 um2 at 6.32 aF/um2 and 261.6 um at 38.85 aF/um
    pad = bond_pad.draw(Layout("hand"), 0, 0)
    assert bond_pad.metal5_substrate_ff(pad) == pytest.approx((4277.16 * 6.32 + 261.6 * 38.85) / 1000, rel=1e-9)
    assert bond_pad.metal5_substrate_ff(pad) == pytest.approx(37.195, abs=5e-4)


def test_metal5_substrate_ff_grows_with_the_opening():
    small = bond_pad.draw(Layout("small"), 0, 0, 60000)
    large = bond_pad.draw(Layout("large"), 0, 0, 80000)
    assert bond_pad.metal5_substrate_ff(small) < bond_pad.metal5_substrate_ff(large)


@pytest.mark.parametrize("pad", [None, Rect(0, 0, 65400, 65400), "pad"])
def test_metal5_substrate_ff_of_no_pad_is_refused(pad):
    with pytest.raises(PadError, match="not a bond pad"):
        bond_pad.metal5_substrate_ff(pad)


# the written cell

@pytest.fixture(scope="module", params=[60000, 72345])
def written(request, tmp_path_factory):
    build = tmp_path_factory.mktemp(f"pad_{request.param}")
    layout = Layout("gp_pad_test")
    pad = bond_pad.draw(layout, 0, 0, request.param)
    shapes = db.Layout()
    shapes.read(str(write_cell(layout, build)))
    return layout, pad, shapes


def gds_region(shapes, layer, datatype):
    index = shapes.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(shapes.top_cell().begin_shapes_rec(index)).merged()


def test_gds_holds_the_metals_and_one_via4_cut_per_block(written):
    layout, pad, shapes = written
    assert (gds_region(shapes, 72, 20) ^ region([pad.metal5])).is_empty()
    assert (gds_region(shapes, 71, 20) ^ region([pad.metal4])).is_empty()
    cuts = list(gds_region(shapes, 71, 44).each())
    blocks = layout.on(tech.VIA4)
    assert len(cuts) == len(blocks)
    for cut in cuts:
        box = cut.bbox()
        assert box.width() == box.height() == tech.RULES["via4.1"]
        assert sum(1 for block in blocks
                   if db.Box(block.x0, block.y0, block.x1, block.y1).contains(box.p1)) == 1


def test_gds_holds_the_passivation_opening(written):
    _, pad, shapes = written
    assert (gds_region(shapes, 76, 20) ^ region([pad.opening])).is_empty()
