import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gasketpad import build, clamp_sizing, ringcheck, tech
from gasketpad.magic import Layout, Rect
from gasketpad.primitives import guard_ring

ROOT = Path(__file__).resolve().parent.parent
LICON_7 = tech.RULES["licon.7"]
NWELL_OVER_TAP_NM = 180


def nfet(layout, x=0, y=0):
    """Diffusion with a gate across it; returns the box around both."""
    layout.paint(tech.NDIFF, Rect(x, y, x + 2000, y + 420))
    layout.paint(tech.POLY, Rect(x + 925, y - 130, x + 1075, y + 550))
    return Rect(x, y - 130, x + 2000, y + 550)


def ndiode(layout, x=0, y=0):
    diode = Rect(x, y, x + 1000, y + 1000)
    layout.paint(tech.NDIODE, diode)
    layout.paint(tech.NDIODE_CONTACT, diode.grown(-200))
    layout.paint(tech.LI, diode.grown(-120))
    return diode


def pdiode(layout, x=0, y=0):
    diode = Rect(x, y, x + 1000, y + 1000)
    layout.paint(tech.PDIODE, diode)
    layout.paint(tech.PDIODE_CONTACT, diode.grown(-200))
    layout.paint(tech.LI, diode.grown(-120))
    return diode


def ringed(layout, device, rail="VSS"):
    ring = guard_ring.ptap_ring(layout, device)
    layout.port(rail, tech.MET1, ring.sides()[0])
    return ring


def ntap_ring(layout, around, rail="VDD", well=True):
    """An n+ ring, drawn as ptap_ring draws its p+ ring, in an n-well over both."""
    inner = around.grown(guard_ring.CLEARANCE_NM)
    ring = guard_ring.Ring(inner.grown(guard_ring.RING_NM), inner)
    if well:
        layout.paint(tech.NWELL, ring.outer.grown(NWELL_OVER_TAP_NM))
    for band in ring.sides():
        layout.paint(tech.NTAP, band)
        layout.paint(tech.LI, band)
        layout.paint(tech.MET1, band)
    for band in ring.sides(LICON_7):
        layout.paint(tech.NTAP_CONTACT, band)
        layout.paint(tech.MCON, band)
    layout.port(rail, tech.MET1, ring.sides()[0])
    return ring


def split(layout, layer, rect, x, gap):
    """Replace `rect` by two pieces, `gap` apart from x on."""
    layout.shapes.remove((layer, rect))
    layout.paint(layer, Rect(rect.x0, rect.y0, x, rect.y1))
    layout.paint(layer, Rect(x + gap, rect.y0, rect.x1, rect.y1))


def check(layout, tmp_path, capsys):
    gds = build.write_cell(layout, tmp_path)
    status = ringcheck.main(["ringcheck", str(gds)])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def expect(layout, tmp_path, capsys, status, lines):
    """The ring check's status and printed lines for the drawn layout."""
    got_status, got_lines, _ = check(layout, tmp_path, capsys)
    assert (got_status, got_lines) == (status, lines)


def rewritten(gds, tmp_path, change):
    layout = db.Layout()
    layout.read(str(gds))
    change(layout)
    out = tmp_path / "changed.gds"
    layout.write(str(out))
    return out


def opened(lines):
    return [line for line in lines if line.startswith("guard ring open: ")]


@pytest.mark.parametrize("draw, kind", [(nfet, "nfet"), (ndiode, "n+ diode")])
def test_closed_ring_tied_to_vss_passes(tmp_path, capsys, draw, kind):
    layout = Layout("ringed")
    ringed(layout, draw(layout))
    expect(layout, tmp_path, capsys, 0,
           [f"ringed: 1 {kind}, each in a closed p+ ring with licons at most 2 um apart, "
            "tied to VSS"])


def test_one_grid_step_gap_opens_the_ring(tmp_path, capsys):
    layout = Layout("gapped")
    ring = ringed(layout, nfet(layout))
    middle = 1000
    split(layout, tech.PTAP, ring.sides()[0], middle, tech.GRID)
    split(layout, tech.PTAP_CONTACT, ring.sides(LICON_7)[0], middle, tech.GRID)
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: gapped nfet at (1.000, 0.210) um: "
            "no closed p+ tap ring around it"])


@pytest.mark.parametrize("draw, kind, where", [(nfet, "nfet", "(1.000, 0.210)"),
                                               (ndiode, "n+ diode", "(0.500, 0.500)")])
def test_no_ring_fails(tmp_path, capsys, draw, kind, where):
    layout = Layout("bare")
    draw(layout)
    layout.paint(tech.MET1, Rect(0, 3000, 1000, 3500))
    layout.port("VSS", tech.MET1, Rect(0, 3000, 1000, 3500))
    expect(layout, tmp_path, capsys, 1,
           [f"guard ring open: bare {kind} at {where} um: no closed p+ tap ring around it"])


@pytest.mark.parametrize("order", [1, -1])
def test_one_ringed_of_two_fails(tmp_path, capsys, order):
    layout = Layout("pair")
    drawers = [lambda: ringed(layout, nfet(layout)), lambda: nfet(layout, 10000, 0)][::order]
    for draw in drawers:
        draw()
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: pair nfet at (11.000, 0.210) um: "
            "no closed p+ tap ring around it"])


def test_ring_beside_the_device_fails(tmp_path, capsys):
    layout = Layout("beside")
    device = nfet(layout)
    ringed(layout, device.moved(6000, 0))
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: beside nfet at (1.000, 0.210) um: "
            "no closed p+ tap ring around it"])


def test_ring_side_in_the_nwell_opens_the_ring(tmp_path, capsys):
    layout = Layout("welled")
    ring = ringed(layout, nfet(layout))
    layout.paint(tech.NWELL, ring.sides()[2].grown(NWELL_OVER_TAP_NM))
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: welled nfet at (1.000, 0.210) um: "
            "no closed p+ tap ring around it"])


def test_p_tap_in_the_nwell_of_the_gds_opens_the_ring(tmp_path, capsys):
    """Magic turns psd in an n-well into n+ tap, so the n-well is added to the GDS."""
    layout = Layout("welled")
    ring = ringed(layout, nfet(layout))
    well = ring.sides()[2].grown(NWELL_OVER_TAP_NM)
    gds = rewritten(build.write_cell(layout, tmp_path), tmp_path, lambda written: written.top_cell()
                    .shapes(written.layer(64, 20)).insert(db.Box(well.x0, well.y0, well.x1, well.y1)))
    assert ringcheck.main(["ringcheck", str(gds)]) == 1
    assert capsys.readouterr().out.splitlines() == [
        "guard ring open: welled nfet at (1.000, 0.210) um: no closed p+ tap ring around it"]


def test_ring_beside_its_label_is_not_tied(tmp_path, capsys):
    layout = Layout("loose")
    ring = guard_ring.ptap_ring(layout, nfet(layout))
    strap = Rect(ring.outer.x0, ring.outer.y0 - 1000, ring.outer.x1, ring.outer.y0 - 500)
    layout.paint(tech.MET1, strap)
    layout.port("VSS", tech.MET1, strap)
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: loose nfet at (1.000, 0.210) um: ring not tied to VSS"])


def test_ring_tied_to_the_wrong_rail_fails(tmp_path, capsys):
    layout = Layout("wrong")
    ringed(layout, nfet(layout), rail="VDD")
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: wrong nfet at (1.000, 0.210) um: ring not tied to VSS"])


@pytest.mark.parametrize("via2, status", [(True, 0), (False, 1)])
def test_tie_is_traced_up_to_met3(tmp_path, capsys, via2, status):
    layout = Layout("stack")
    ring = guard_ring.ptap_ring(layout, nfet(layout))
    bottom = ring.sides()[0]
    pad = Rect(bottom.x0, bottom.y0 - 1500, bottom.x1, bottom.y1)
    layout.paint(tech.MET1, pad)
    layout.paint(tech.VIA1, pad.grown(-200))
    layout.paint(tech.MET2, pad)
    if via2:
        layout.paint(tech.VIA2, pad.grown(-200))
    layout.paint(tech.MET3, pad)
    layout.port("VSS", tech.MET3, pad)
    result, lines, _ = check(layout, tmp_path, capsys)
    assert result == status
    assert opened(lines) == [f"guard ring open: {layout.name} nfet at (1.000, 0.210) um: "
                             "ring not tied to VSS"] * status


@pytest.mark.parametrize("contact, status", [(tech.VIA3, 0), (tech.MIMCAP_CONTACT, 1)])
def test_via3_on_capm_does_not_reach_met3(tmp_path, capsys, contact, status):
    layout = Layout("plate")
    ring = guard_ring.ptap_ring(layout, nfet(layout))
    bottom = ring.sides()[0]
    pad = Rect(bottom.x0, bottom.y0 - 3000, bottom.x1, bottom.y1)
    layout.paint(tech.VIA1, pad.grown(-200))
    layout.paint(tech.VIA2, pad.grown(-200))
    layout.paint(tech.MET3, pad)
    if contact == tech.MIMCAP_CONTACT:
        layout.paint(tech.MIMCAP, pad.grown(-400))
    layout.paint(contact, pad.grown(-600))
    layout.paint(tech.MET4, pad)
    layout.port("VSS", tech.MET4, pad)
    result, lines, _ = check(layout, tmp_path, capsys)
    assert result == status
    assert opened(lines) == [f"guard ring open: {layout.name} nfet at (1.000, 0.210) um: "
                             "ring not tied to VSS"] * status


@pytest.mark.parametrize("top_label, status", [(True, 0), (False, 1)])
def test_only_top_cell_labels_name_the_rail(tmp_path, capsys, top_label, status):
    child = Layout("child")
    ring = ringed(child, nfet(child))
    build.write_cell(child, tmp_path)
    parent = Layout("parent")
    parent.place("child", "x1", 0, 0)
    parent.paint(tech.MET2, Rect(-5000, -5000, -4000, -4000))
    if top_label:
        parent.paint(tech.MET1, ring.sides()[0])
        parent.port("VSS", tech.MET1, ring.sides()[0])
    result, lines, _ = check(parent, tmp_path, capsys)
    assert result == status
    assert opened(lines) == ["guard ring open: parent nfet at (1.000, 0.210) um: "
                             "ring not tied to VSS"] * status


def licon_gap(gds, band):
    """Widest space between neighbouring licons in `band`, nm."""
    layout = db.Layout()
    layout.read(str(gds))
    licon = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(66, 44)))
    inside = db.Region(db.Box(band.x0, band.y0, band.x1, band.y1))
    cuts = sorted(cut.bbox().left for cut in (licon & inside).each())
    return max(right - left - tech.RULES["licon.1"] for left, right in zip(cuts, cuts[1:]))


@pytest.mark.parametrize("gap, status", [(ringcheck.GAP_NM, 0), (ringcheck.GAP_NM + tech.GRID, 1)])
def test_licon_gap_limit(tmp_path, capsys, gap, status):
    layout = Layout("contacts")
    device = nfet(layout)
    ring = ringed(layout, Rect(device.x0 - 2000, device.y0, device.x1 + 2000, device.y1))
    # single cuts along the bottom, clear of the columns of the sides, with one wide space
    band = ring.sides(LICON_7)[0]
    layout.shapes.remove((tech.PTAP_CONTACT, band))
    size, pitch = tech.RULES["licon.1"], 345
    before = [band.x0 + (2 + index) * pitch for index in range(3)]
    after = range(before[-1] + size + gap, band.x1 - 2 * pitch, pitch)
    for x in before + list(after):
        layout.paint(tech.PTAP_CONTACT, Rect(x, band.y0, x + size, band.y1))
    gds = build.write_cell(layout, tmp_path)
    assert licon_gap(gds, band) == gap
    result = ringcheck.main(["ringcheck", str(gds)])
    lines = capsys.readouterr().out.splitlines()
    assert result == status
    if status:
        assert lines == ["guard ring open: contacts nfet at (1.000, 0.210) um: licons leave a "
                         "stretch over 2 um of the ring bare at (-0.038, -0.635) um"]


@pytest.mark.parametrize("order", [1, -1])
def test_untied_inner_ring_inside_a_tied_one_passes(tmp_path, capsys, order):
    layout = Layout("nested")
    device = nfet(layout)
    rings = [lambda: guard_ring.ptap_ring(layout, device),
             lambda: ringed(layout, device.grown(guard_ring.CLEARANCE_NM + guard_ring.RING_NM + 1000))]
    for draw in rings[::order]:
        draw()
    status, _, _ = check(layout, tmp_path, capsys)
    assert status == 0


@pytest.mark.parametrize("order", [1, -1])
def test_failures_of_the_inner_ring_are_reported(tmp_path, capsys, order):
    layout = Layout("nested")
    device = nfet(layout)
    outer = device.grown(guard_ring.CLEARANCE_NM + guard_ring.RING_NM + 1000)

    def gapped_outer():
        ring = ringed(layout, outer)
        split(layout, tech.PTAP_CONTACT, ring.sides(LICON_7)[0], ring.inner.x0 + 500, 3000)

    for draw in [lambda: guard_ring.ptap_ring(layout, device), gapped_outer][::order]:
        draw()
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: nested nfet at (1.000, 0.210) um: ring not tied to VSS"])


def test_pdiode_in_an_nwell_ring_tied_to_vdd_passes(tmp_path, capsys):
    layout = Layout("pwell")
    ntap_ring(layout, pdiode(layout))
    expect(layout, tmp_path, capsys, 0,
           ["pwell: 1 p+ diode, each in a closed n+ ring with licons at most 2 um apart, "
            "tied to VDD"])


def test_ring_side_out_of_the_nwell_opens_the_ring(tmp_path, capsys):
    layout = Layout("unwelled")
    diode = pdiode(layout)
    ring = ntap_ring(layout, diode, well=False)
    margin = NWELL_OVER_TAP_NM
    layout.paint(tech.NWELL, Rect(ring.inner.x0, ring.outer.y0 - margin, ring.outer.x1 + margin,
                                  ring.outer.y1 + margin))
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: unwelled p+ diode at (0.500, 0.500) um: "
            "no closed n+ tap ring around it"])


def test_pdiode_ring_tied_to_vss_fails(tmp_path, capsys):
    layout = Layout("pwrong")
    ntap_ring(layout, pdiode(layout), rail="VSS")
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: pwrong p+ diode at (0.500, 0.500) um: ring not tied to VDD"])


def test_pdiode_in_a_p_ring_fails(tmp_path, capsys):
    layout = Layout("pring")
    diode = pdiode(layout)
    layout.paint(tech.NWELL, diode.grown(200))
    ringed(layout, diode, rail="VDD")
    expect(layout, tmp_path, capsys, 1,
           ["guard ring open: pring p+ diode at (0.500, 0.500) um: "
            "no closed n+ tap ring around it"])


def test_missing_gds_fails(tmp_path, capsys):
    assert ringcheck.main(["ringcheck", str(tmp_path / "gone.gds")]) == 2
    assert "gone.gds: no such GDS file" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream\n")
    assert ringcheck.main(["ringcheck", str(gds)]) == 2
    assert "garbled.gds: not a readable GDS" in capsys.readouterr().err


def test_missing_file_among_good_ones_fails(tmp_path, capsys):
    layout = Layout("good")
    ringed(layout, nfet(layout))
    gds = build.write_cell(layout, tmp_path)
    assert ringcheck.main(["ringcheck", str(gds), str(tmp_path / "gone.gds")]) == 2
    captured = capsys.readouterr()
    assert "good: 1 nfet" in captured.out
    assert "gone.gds: no such GDS file" in captured.err


@pytest.mark.parametrize("change, message", [
    (lambda layout: layout.top_cell().shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 100, 100)),
     "layer 235/4 is not one that Magic writes for our layouts"),
    (lambda layout: layout.create_cell("stray"), "2 top cells (good, stray), expected one"),
    (lambda layout: layout.delete_cell(layout.top_cell().cell_index()), "no top cell"),
])
def test_unusable_gds_fails(tmp_path, capsys, change, message):
    layout = Layout("good")
    ringed(layout, nfet(layout))
    gds = rewritten(build.write_cell(layout, tmp_path), tmp_path, change)
    assert ringcheck.main(["ringcheck", str(gds)]) == 2
    assert message in capsys.readouterr().err


def test_nothing_to_check_fails(tmp_path, capsys):
    layout = Layout("empty")
    ringed(layout, Rect(0, 0, 2000, 1000))
    status, lines, err = check(layout, tmp_path, capsys)
    assert status == 2
    assert lines == []
    assert "no nfet, n+ diode or p+ diode in empty, nothing to check" in err


def test_command_line_fails_without_a_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "gasketpad.ringcheck", str(tmp_path / "gone.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "no such GDS file" in done.stderr
    done = subprocess.run([sys.executable, "-m", "gasketpad.ringcheck"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 2


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    assert build.main(["build", str(folder)]) == 0
    return folder / "gds"


@pytest.mark.parametrize("name", ["gp_clamp", "gp_clamp_fet"])
def test_clamp_cells_pass(built, capsys, name):
    assert ringcheck.main(["ringcheck", str(built / f"{name}.gds")]) == 0
    rows = clamp_sizing.clamp().rows
    assert capsys.readouterr().out.splitlines() == [
        f"{name}: {rows} nfet, each in a closed p+ ring with licons at most 2 um apart, tied to VSS"]
