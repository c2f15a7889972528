import pytest

from gasketpad import tech
from gasketpad.magic import Layout, Rect
from gasketpad.cells import clamp
from gasketpad.primitives import guard_ring

INSIDE = Rect(0, 0, 4000, 3000)


def ring_layout():
    layout = Layout("ring")
    ring = guard_ring.ptap_ring(layout, INSIDE)
    return layout, ring


def test_closed_ring_is_closed():
    layout, _ = ring_layout()
    assert guard_ring.closed_around(layout.on(tech.PTAP), INSIDE)


def gapped(taps, at=2000):
    """The ring's tap shapes with its bottom side cut by one grid step at x = `at`."""
    bottom = min(taps, key=lambda rect: rect.y0)
    return [rect for rect in taps if rect is not bottom] + [
        Rect(bottom.x0, bottom.y0, at, bottom.y1), Rect(at + tech.GRID, bottom.y0, bottom.x1, bottom.y1)]


def test_one_grid_step_gap_is_open():
    layout, _ = ring_layout()
    assert not guard_ring.closed_around(gapped(layout.on(tech.PTAP)), INSIDE)


def test_missing_side_is_open():
    layout, _ = ring_layout()
    taps = layout.on(tech.PTAP)
    assert not guard_ring.closed_around(taps[1:], INSIDE)


def test_ring_not_around_the_box_is_open():
    layout, _ = ring_layout()
    assert not guard_ring.closed_around(layout.on(tech.PTAP), Rect(9000, 0, 9500, 500))


def test_contacts_run_round_the_whole_ring():
    layout, ring = ring_layout()
    inner = ring.inner.grown(tech.RULES["licon.7"])
    assert guard_ring.closed_around(layout.on(tech.PTAP_CONTACT), inner)
    assert guard_ring.closed_around(layout.on(tech.MET1), INSIDE)


def test_ring_too_narrow_for_its_contacts_is_refused():
    with pytest.raises(guard_ring.RingError):
        guard_ring.ptap_ring(Layout("narrow"), INSIDE, width=guard_ring.RING_NM - tech.GRID)
    guard_ring.ptap_ring(Layout("exact"), INSIDE, width=guard_ring.RING_NM)


def test_ring_beside_a_separate_tap_finger_is_closed():
    layout, ring = ring_layout()
    finger = Rect(ring.outer.x1 + 500, ring.outer.y0, ring.outer.x1 + 910, ring.outer.y1)
    assert guard_ring.closed_around(layout.on(tech.PTAP) + [finger], INSIDE)


def test_ring_with_taps_inside_it_is_closed():
    layout, ring = ring_layout()
    strip = Rect(INSIDE.x0 - 100, 1000, INSIDE.x1 + 100, 1410)
    assert guard_ring.closed_around(layout.on(tech.PTAP) + [strip], INSIDE)


def test_clamp_cell_tap_layer_is_closed():
    layout, array, ring = clamp.clamp_fet()
    assert guard_ring.closed_around(layout.on(tech.PTAP), array.bbox)


def test_tap_joined_to_the_ring_from_inside_keeps_it_closed():
    layout, ring = ring_layout()
    stub = Rect(ring.inner.x0, 1000, INSIDE.x0 + 500, 1410)
    assert guard_ring.closed_around(layout.on(tech.PTAP) + [stub], INSIDE)


def test_gapped_ring_beside_a_tap_finger_is_open():
    layout, ring = ring_layout()
    finger = Rect(ring.outer.x1 + 500, ring.outer.y0, ring.outer.x1 + 910, ring.outer.y1)
    assert not guard_ring.closed_around(gapped(layout.on(tech.PTAP)) + [finger], INSIDE)


def ntap_layout(clearance=guard_ring.CLEARANCE_NM):
    layout = Layout("nring")
    ring = guard_ring.ntap_ring(layout, INSIDE, clearance=clearance)
    return layout, ring


def test_ntap_ring_is_closed():
    layout, _ = ntap_layout()
    assert guard_ring.closed_around(layout.on(tech.NTAP), INSIDE)
    assert not layout.on(tech.PTAP)


def test_ntap_ring_with_one_grid_step_gap_is_open():
    layout, _ = ntap_layout()
    assert not guard_ring.closed_around(gapped(layout.on(tech.NTAP)), INSIDE)


def test_ntap_contacts_run_round_the_whole_ring():
    layout, ring = ntap_layout()
    inner = ring.inner.grown(tech.RULES["licon.7"])
    assert guard_ring.closed_around(layout.on(tech.NTAP_CONTACT), inner)
    assert guard_ring.closed_around(layout.on(tech.MCON), inner)
    assert guard_ring.closed_around(layout.on(tech.LI), INSIDE)
    assert guard_ring.closed_around(layout.on(tech.MET1), INSIDE)


def test_ntap_ring_well_covers_the_box_and_the_ring():
    layout, ring = ntap_layout()
    assert isinstance(ring, guard_ring.Ring)
    # the kit's difftap.10, n-well around an n+ tap
    assert ring.well == ring.outer.grown(180)
    assert layout.on(tech.NWELL) == [ring.well]
    assert ring.inner == INSIDE.grown(guard_ring.CLEARANCE_NM)


def test_ntap_ring_at_the_least_clearance_is_accepted():
    _, ring = ntap_layout(clearance=tech.RULES["difftap.3"])
    assert ring.inner == INSIDE.grown(270)


def test_ntap_ring_one_grid_step_inside_the_least_clearance_is_refused():
    with pytest.raises(guard_ring.RingError, match="clearance 265 nm"):
        ntap_layout(clearance=tech.RULES["difftap.3"] - tech.GRID)


def test_ntap_ring_too_narrow_for_its_contacts_is_refused():
    with pytest.raises(guard_ring.RingError, match="no room"):
        guard_ring.ntap_ring(Layout("narrow"), INSIDE, width=guard_ring.RING_NM - tech.GRID)
