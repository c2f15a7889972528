import klayout.db as db
import pytest

from gasketpad import tech
from gasketpad.magic import Rect
from gasketpad.primitives import clamp_nmos
from gasketpad.primitives.clamp_nmos import ClampError


def region(layout, layer):
    shapes = db.Region()
    for rect in layout.on(layer):
        shapes.insert(db.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return shapes.merged()


def test_finger_width_under_minimum_is_refused():
    with pytest.raises(ClampError, match="under the kit"):
        clamp_nmos.draw(415, 180, 2, 2)


def test_finger_width_at_minimum_is_accepted():
    array = clamp_nmos.draw(420, 180, 2, 2)
    assert array.fingers == 4


def test_finger_length_at_minimum_is_accepted():
    array = clamp_nmos.draw(7000, 150, 2, 2)
    gates = region(array.layout, tech.POLY) & region(array.layout, tech.NDIFF)
    assert all(piece.bbox().width() == 150 for piece in gates.each())


def test_finger_length_one_grid_step_under_minimum_is_refused():
    with pytest.raises(ClampError, match="length"):
        clamp_nmos.draw(7000, 145, 2, 2)


@pytest.mark.parametrize("per_row, rows", [(3, 2), (2, 3), (0, 2)])
def test_odd_or_empty_arrays_are_refused(per_row, rows):
    with pytest.raises(ClampError):
        clamp_nmos.draw(7000, 180, per_row, rows)


def test_gates_and_strips_are_counted():
    array = clamp_nmos.draw(7000, 180, 6, 4)
    gates = region(array.layout, tech.POLY) & region(array.layout, tech.NDIFF)
    assert gates.count() == 24
    assert all(piece.bbox().width() == 180 and piece.bbox().height() == 7000 for piece in gates.each())
    assert array.drain_strip_count == 4 * 3
    assert array.source_strip_count == 4 * 4


def overlap_area(rect, others):
    return sum(max(0, min(rect.x1, other.x1) - max(rect.x0, other.x0))
               * max(0, min(rect.y1, other.y1) - max(rect.y0, other.y0)) for other in others)


def test_every_strip_reaches_its_own_bus():
    array = clamp_nmos.draw(7000, 180, 4, 2)
    pitch = 180 + clamp_nmos.SD_NM
    contacts = array.layout.on(tech.NDIFF_CONTACT)
    strips = [rect for rect in array.layout.on(tech.MET1)
              if rect.width == clamp_nmos.SD_NM - 2 * clamp_nmos.STRIP_METAL_INSET_NM]
    assert len(strips) == len(contacts) == 2 * 5
    for strip in strips:
        is_source = (strip.x0 // pitch) % 2 == 0
        own, other = ((array.source_buses, array.drain_buses) if is_source
                      else (array.drain_buses, array.source_buses))
        contact = [rect for rect in contacts if overlap_area(rect, [strip])]
        assert len(contact) == 1
        assert overlap_area(contact[0], [strip]) == contact[0].width * contact[0].height
        assert overlap_area(strip, own) > 0, strip
        assert overlap_area(strip, other) == 0, strip


def test_strip_stopping_short_of_its_bus_is_caught():
    array = clamp_nmos.draw(7000, 180, 4, 2)
    strip = next(rect for rect in array.layout.on(tech.MET1)
                 if rect.width == clamp_nmos.SD_NM - 2 * clamp_nmos.STRIP_METAL_INSET_NM)
    buses = array.source_buses + array.drain_buses
    short = Rect(strip.x0, strip.y0 + clamp_nmos.STRIP_BUS_OVERLAP_NM + tech.GRID, strip.x1,
                 strip.y1 - clamp_nmos.STRIP_BUS_OVERLAP_NM - tech.GRID)
    assert overlap_area(strip, buses) > 0
    assert overlap_area(short, buses) == 0


def drawn_tap_distance(array):
    """Farthest edge of any diffusion row from its nearest tap, measured on the drawn rects."""
    taps = array.layout.on(tech.PTAP)
    farthest = 0
    for row in array.layout.on(tech.NDIFF):
        for y in (row.y0, row.y1):
            nearest = min(max(0, tap.y0 - y, y - tap.y1) for tap in taps)
            farthest = max(farthest, nearest)
    return farthest


def test_tap_distance_is_the_drain_edge_to_its_tap_strip():
    array = clamp_nmos.draw(7000, 180, 4, 4)
    assert drawn_tap_distance(array) == clamp_nmos.tap_distance_nm(7000)
    assert clamp_nmos.tap_distance_nm(7000) == 7000 + 775


def test_finger_at_the_tap_distance_is_accepted():
    widest = tech.RULES["lu.2"] - clamp_nmos.tap_distance_nm(0)
    array = clamp_nmos.draw(widest, 180, 2, 2)
    assert drawn_tap_distance(array) == tech.RULES["lu.2"]


def test_finger_past_the_tap_distance_is_refused():
    widest = tech.RULES["lu.2"] - clamp_nmos.tap_distance_nm(0)
    with pytest.raises(ClampError, match="tap distance"):
        clamp_nmos.draw(widest + tech.GRID, 180, 2, 2)


def test_off_grid_finger_is_refused():
    with pytest.raises(ClampError, match="grid"):
        clamp_nmos.draw(7002, 180, 2, 2)
