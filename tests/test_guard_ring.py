from gasketpad import tech
from gasketpad.magic import Layout, Rect
from gasketpad.primitives import guard_ring

INSIDE = Rect(0, 0, 4000, 3000)


def ring_layout():
    layout = Layout("ring")
    ring = guard_ring.ptap_ring(layout, INSIDE)
    return layout, ring


def test_closed_ring_is_closed():
    layout, _ = ring_layout()
    assert guard_ring.closed_around(layout.on(tech.PTAP), INSIDE)


def test_one_grid_step_gap_is_open():
    layout, ring = ring_layout()
    taps = layout.on(tech.PTAP)
    bottom = min(taps, key=lambda rect: rect.y0)
    middle = 2000
    gapped = [rect for rect in taps if rect is not bottom]
    gapped += [Rect(bottom.x0, bottom.y0, middle, bottom.y1),
               Rect(middle + tech.GRID, bottom.y0, bottom.x1, bottom.y1)]
    assert not guard_ring.closed_around(gapped, INSIDE)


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
    import pytest

    with pytest.raises(guard_ring.RingError):
        guard_ring.ptap_ring(Layout("narrow"), INSIDE, width=guard_ring.RING_NM - tech.GRID)
    guard_ring.ptap_ring(Layout("exact"), INSIDE, width=guard_ring.RING_NM)
