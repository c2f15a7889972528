import klayout.db as db
import pytest

from gasketpad import tech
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


def test_finger_length_under_minimum_is_refused():
    with pytest.raises(ClampError):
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


def test_every_strip_reaches_one_bus_of_its_own():
    array = clamp_nmos.draw(7000, 180, 4, 2)
    metal = region(array.layout, tech.MET1)
    drains = db.Region()
    for bus in array.drain_buses:
        drains.insert(db.Box(bus.x0, bus.y0, bus.x1, bus.y1))
    sources = db.Region()
    for bus in array.source_buses:
        sources.insert(db.Box(bus.x0, bus.y0, bus.x1, bus.y1))
    pieces = list(metal.each())
    touching_drain = [piece for piece in pieces if not (db.Region(piece) & drains).is_empty()]
    touching_source = [piece for piece in pieces if not (db.Region(piece) & sources).is_empty()]
    assert not set(map(str, touching_drain)) & set(map(str, touching_source))


def test_finger_at_the_tap_distance_is_accepted():
    widest = tech.RULES["lu.2"] - clamp_nmos.DRAIN_ZONE_NM
    assert clamp_nmos.draw(widest, 180, 2, 2).fingers == 4


def test_finger_past_the_tap_distance_is_refused():
    widest = tech.RULES["lu.2"] - clamp_nmos.DRAIN_ZONE_NM
    with pytest.raises(ClampError, match="tap distance"):
        clamp_nmos.draw(widest + tech.GRID, 180, 2, 2)


def test_off_grid_finger_is_refused():
    with pytest.raises(ClampError, match="grid"):
        clamp_nmos.draw(7002, 180, 2, 2)
