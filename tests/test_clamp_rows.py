import math

import pytest

from gasketpad import clamp_sizing, slot_budget
from gasketpad.cells import clamp
from gasketpad.primitives import clamp_nmos

THREE_SHEETS = [(0, 1000), (2000, 4000), (5000, 6000)]


def test_fitted_array_keeps_its_source_allowance():
    size = clamp_sizing.clamp()
    assert (size.rows, size.fingers_per_row, size.trunk_nm) == (10, 84, 6000)
    assert clamp_sizing.planned_source_allowance(size) == pytest.approx(0.12, abs=1e-12)


def test_trunk_hand_check():
    # shares 1/4, 1/2, 1/4: 3/4 of the current runs 2 um from the bottom
    # sheet's top to the middle sheet's middle and 1/4 a further 2.5 um, in
    # two 1 um trunks, 0.5625 + 0.078125 squares of met2 and met3 together at
    # 0.034157 Ohm a square
    assert clamp_sizing.trunk_ohms(THREE_SHEETS, 1000) == pytest.approx(0.021882, rel=1e-4)


def test_sheet_hand_check():
    # a twelfth of 12 um of met2 over each sheet's height, by its share
    # squared: 1/16 x 0.125 x 1 + 1/4 x 0.125 x 0.5 + 1/16 x 0.125 x 1
    assert clamp_sizing.source_sheet_ohms(THREE_SHEETS, 12000) == pytest.approx(0.03125, rel=1e-9)


@pytest.mark.parametrize("sheets", [[], [(0, 1000)], THREE_SHEETS[::-1],
                                    [(0, 2500), (2000, 4000), (5000, 6000)],
                                    [(0, 1000), (2000, 2000), (5000, 6000)]])
def test_garbled_source_sheets_fail(sheets):
    with pytest.raises(clamp_sizing.SizingError, match="source sheets"):
        clamp_sizing.source_wiring_parts(sheets, 12000, 1000)


@pytest.mark.parametrize("run_nm, trunk_nm", [(0, 1000), (12000, 0), (12000, -1000),
                                              (12000, math.nan), (math.nan, 1000)])
def test_garbled_run_or_trunk_fails(run_nm, trunk_nm):
    with pytest.raises(clamp_sizing.SizingError):
        clamp_sizing.source_wiring_parts(THREE_SHEETS, run_nm, trunk_nm)


@pytest.mark.parametrize("buses", [[(0, 2000), (4000, 6000)], [(4000, 6000), (0, 2000)]])
def test_drain_plate_hand_check_with_the_buses_in_either_order(buses):
    # the whole current 5 um from the top to the upper bus, half of it 4 um
    # further: 5 + 1 squares of a 1 um met3 plate at 0.047 Ohm a square
    assert clamp_sizing.drain_plate_ohms(10000, buses, 1000) == pytest.approx(0.282, rel=1e-9)


@pytest.mark.parametrize("top_nm, fails", [(4999, True), (5000, False)])
def test_plate_top_just_under_a_bus_fails(top_nm, fails):
    buses = [(0, 2000), (4000, 6000)]
    if fails:
        with pytest.raises(clamp_sizing.SizingError, match="under a drain bus"):
            clamp_sizing.drain_plate_ohms(top_nm, buses, 1000)
    else:
        assert clamp_sizing.drain_plate_ohms(top_nm, buses, 1000) > 0


@pytest.mark.parametrize("buses, width_nm", [([], 1000), ([(0, 2000)], 0)])
def test_garbled_plate_fails(buses, width_nm):
    with pytest.raises(clamp_sizing.SizingError, match="drain buses"):
        clamp_sizing.drain_plate_ohms(10000, buses, width_nm)


@pytest.mark.parametrize("finger_w_nm, fingers_per_row, rows", [(7000, 84, 10), (7000, 84, 20),
                                                                (7000, 2, 2), (4000, 40, 6)])
def test_planned_sheets_and_run_are_the_primitives(finger_w_nm, fingers_per_row, rows):
    array = clamp_nmos.draw(finger_w_nm, 180, fingers_per_row, rows)
    sheets, run_nm = clamp_sizing.planned_source_run(finger_w_nm, 180, fingers_per_row, rows)
    assert sheets == [(sheet.y0, sheet.y1) for sheet in array.source_sheets]
    ring = clamp.guard_ring.ptap_ring(array.layout, array.bbox)
    _, _, left, right = ring.sides()
    assert run_nm == right.x0 - left.x1


@pytest.mark.parametrize("rows, trunk_nm", [(10, 6000), (20, 6000), (10, 12000)])
def test_drawn_source_allowance_is_the_planned_one(rows, trunk_nm):
    size = clamp_sizing.sized(rows, 84, trunk_nm)
    drawn = slot_budget.drawn_source_allowance(clamp.clamp_cell(size))
    assert drawn == pytest.approx(clamp_sizing.planned_source_allowance(size), rel=1e-12)


def test_slot_budget_keeps_the_fitted_allowances(budget):
    size = clamp_sizing.clamp()
    path = clamp_sizing.clamp_path(size)
    drain = clamp_sizing.DRAIN_WIRING_OHMS + path.drain_contact_ohms + path.drain_metal_ohms
    assert budget.vdd_side["drain plate, buses and contacts"] == pytest.approx(drain, rel=1e-12)
    placed = clamp_sizing.clamp_drop_v(size, budget.current_a * clamp_sizing.MODEL_MARGIN,
                                       size.coupling_low, clamp_sizing.SOURCE_WIRING_OHMS)
    assert budget.clamp_v == pytest.approx(placed, rel=1e-12)


def test_planned_clamp_of_todays_size_reads_as_the_slot_budget(budget):
    planned = slot_budget.planned_clamp(10, 84, 6000)
    for name, ohms in planned.cell_items.items():
        assert ohms == pytest.approx(budget.vdd_side[name], rel=1e-12)
    assert planned.clamp_v == pytest.approx(budget.clamp_v, rel=1e-12)
    assert planned.current_a == pytest.approx(1.5248, abs=1e-4)
    assert planned.rail_share_v == pytest.approx(
        budget.clamp_v + budget.current_a * sum(planned.cell_items.values()), rel=1e-12)


def test_planned_clamp_at_twice_the_rows_pays_for_its_trunks():
    today = slot_budget.planned_clamp(10, 84, 6000)
    doubled = slot_budget.planned_clamp(20, 84, 6000)
    wider = slot_budget.planned_clamp(20, 84, 12000)
    assert doubled.source_parts["VSS trunks"] > 2 * today.source_parts["VSS trunks"]
    assert wider.source_parts["VSS trunks"] == pytest.approx(doubled.source_parts["VSS trunks"] / 2)
    assert wider.source_ohms < doubled.source_ohms


def test_drain_plate_at_twice_the_rows_hand_check():
    # the plate is 40.77 um wide with its top at 191.9 um, the top bus's
    # middle 11.575 um under it and the ten buses 18.96 um apart: 11.575 +
    # 18.96 x 2.85 um of current squared over the width is 1.6093 squares of
    # met3, 0.07564 Ohm against 0.03957 Ohm for 10 rows, and the drain
    # contacts and strips halve from 0.02586 to 0.01293 Ohm
    planned = slot_budget.planned_clamp(20, 84, 6000)
    expected = clamp_sizing.DRAIN_WIRING_OHMS + 0.07564 - 0.03957 + 0.01293
    assert planned.cell_items["drain plate, buses and contacts"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("rows, fingers_per_row, trunk_nm, error", [
    (11, 84, 6000, clamp_nmos.ClampError), (10, 83, 6000, clamp_nmos.ClampError),
    (10, 84, 0, clamp_sizing.SizingError), (10, 84, 6001, clamp_sizing.SizingError),
    (10, 84, math.nan, clamp_sizing.SizingError)])
def test_garbled_planned_clamp_fails(rows, fingers_per_row, trunk_nm, error):
    with pytest.raises(error):
        slot_budget.planned_clamp(rows, fingers_per_row, trunk_nm)


def test_ctimer_for_todays_coupling_is_todays_ctimer():
    size = clamp_sizing.clamp()
    assert clamp_sizing.ctimer_for_coupling(size.coupling_low, size.width_um) == pytest.approx(
        clamp_sizing.CTIMER_PF, rel=1e-9)


@pytest.mark.parametrize("coupling", [0.0, 1.0, math.nan, 0.05])
def test_coupling_out_of_reach_fails(coupling):
    with pytest.raises(clamp_sizing.SizingError):
        clamp_sizing.ctimer_for_coupling(coupling, clamp_sizing.clamp().width_um)


def test_timer_for_another_ctimer_just_meets_its_limit():
    size = clamp_sizing.clamp()
    assert clamp_sizing.timer(size, clamp_sizing.CTIMER_PF) == clamp_sizing.timer(size)
    doubled = clamp_sizing.sized(20, 84)
    ctimer = clamp_sizing.ctimer_for_coupling(size.coupling_low, doubled.width_um)
    timer = clamp_sizing.timer(doubled, ctimer)
    # Rtimer low against 88 % of Ctimer and the gate, read again here
    low_us = timer.rtimer_ohms["low"] * (0.88 * ctimer + timer.gate_pf) * 1e-6
    assert low_us == pytest.approx(clamp_sizing.TIMER_LIMIT_US * clamp_sizing.TIMER_MARGIN, rel=1e-2)
    assert low_us >= clamp_sizing.TIMER_LIMIT_US * clamp_sizing.TIMER_MARGIN


def test_planned_clamp_couples_at_its_own_ctimer():
    today = clamp_sizing.clamp()
    ctimer = clamp_sizing.ctimer_for_coupling(today.coupling_low, 2 * today.width_um)
    planned = slot_budget.planned_clamp(20, 84, 6000, ctimer_pf=ctimer)
    assert planned.size.coupling_low == pytest.approx(today.coupling_low, rel=1e-9)
    assert planned.vg == pytest.approx(today.vgs, rel=1e-9)
