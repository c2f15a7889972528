import dataclasses

import pytest

from gasketpad import plan, slot_budget
from gasketpad.cells import ain_top

# a reference point: Dp 10 strips of 10 um at three columns, Dn 6 at three, taps at five
REFERENCE = dict(dp_strips=10, dp_length_nm=10000, dp_columns=3, dn_strips=6, dn_length_nm=10000,
            dn_columns=3, dp_tap_columns=5, dn_tap_columns=5, clamp_rows=10, trunk_nm=6000,
            order="own_slot")
# metal rule: 1.33 A over 20 um of 0.845 um metal, A per um2
RULE_A_PER_UM2 = (2000 / 1500) / (20 * 0.845)


def point(**changes):
    return plan.Plan(**{**REFERENCE, **changes})


# inputs
@pytest.mark.parametrize("changes", [
    {"dp_strips": 10.0}, {"dp_strips": "10"}, {"dn_strips": 0}, {"dp_strips": plan.MAX_STRIPS + 1},
    {"dp_columns": True}, {"dn_tap_columns": 0}, {"dp_length_nm": 10001}, {"dn_length_nm": 100},
    {"clamp_rows": 11}, {"clamp_rows": 0}, {"trunk_nm": 500}, {"trunk_nm": 6001},
    {"order": "sideways"}, {"order": None}])
def test_plan_refuses_garbled_inputs(changes):
    with pytest.raises(plan.PlanError):
        point(**changes)


def test_plan_refuses_a_missing_input():
    fields = dict(REFERENCE)
    del fields["trunk_nm"]
    with pytest.raises(TypeError):
        plan.Plan(**fields)


def test_budgets_refuse_a_garbled_scale():
    for scale in (0.0, -1.0, float("nan"), "2"):
        with pytest.raises(plan.PlanError):
            plan.budgets(point(), scale)


# geometry
def dp_outer_nm(strips, columns=3, taps=5):
    """Dp in its n+ ring and well: taps of 0.41 um and strips of 0.25 um, 0.34 um a column, 0.27 um apart."""
    strip, tap = 250 + (columns - 1) * 340, 410 + (taps - 1) * 340
    return (strips + 1) * tap + strips * (strip + 540) + 2 * (300 + 410 + 180)


def dn_outer_nm(strips, columns=3, taps=5):
    strip, tap = 250 + (columns - 1) * 340, 410 + (taps - 1) * 340
    return (strips + 1) * tap + strips * (strip + 540) + 2 * (300 + 410)


def test_blocks_fit_the_plate_just_up_to_its_width():
    strips = max(count for count in range(1, 40)
                 if dp_outer_nm(count) + 1000 + dn_outer_nm(6) <= 65400)
    assert plan.fits(point(dp_strips=strips))
    assert not plan.fits(point(dp_strips=strips + 1))
    strips = max(count for count in range(1, 40)
                 if dp_outer_nm(10) + 1000 + dn_outer_nm(count) <= 65400)
    assert plan.fits(point(dn_strips=strips))
    assert not plan.fits(point(dn_strips=strips + 1))


@pytest.mark.parametrize("key, ring_nm", [("dp", 890), ("dn", 710)])
def test_blocks_fit_the_plate_just_up_to_its_height(key, ring_nm):
    # 0.14 um bus gap and 1.5 um bus at each end of the fingers
    longest = 65400 - 2 * (140 + 1500) - 2 * ring_nm
    small = {"dp_strips": 2, "dn_strips": 2, "dp_length_nm": 5000, "dn_length_nm": 5000}
    assert plan.fits(point(**{**small, f"{key}_length_nm": longest}))
    assert not plan.fits(point(**{**small, f"{key}_length_nm": longest + 5}))


def test_one_stack_of_via1_and_the_anode_licons_against_their_arithmetic():
    # Dp at three columns: contacts 0.85 um wide, met1 0.91 um; its stack is the 0.32 um that one
    # column of via3 needs, so via1 lands on 0.32 um of met2: one column
    # (0.055 um border, 0.15 um cuts, 0.17 um apart) of (10 - 0.11 - 0.15) / 0.32 + 1 rows
    via1_per_finger = 1 * (int((10000 - 110 - 150) / 320) + 1)
    assert via1_per_finger == 31
    found = plan.budgets(point())
    assert found.dp.pad_side["via1 onto the fingers"] == pytest.approx(4.5 / (10 * via1_per_finger),
                                                                     rel=1e-12)
    # three licon columns of (10 - 0.12 - 0.17) / 0.34 + 1 rows on each strip, 585 Ohm a cut
    assert found.dp.pad_side["licon on the strips"] == pytest.approx(585 / (10 * 3 * 29), rel=1e-12)


def test_strap_area_under_the_pad_against_its_arithmetic():
    # straps 1.59 um wide over 10 um of finger and 0.14 + 1.5 um of bus zone and the ring
    found = plan.strap_area_under_pad_um2(point())
    assert found["VDD"] == pytest.approx(11 * 1.59 * (10 + 0.14 + 1.5 + 0.89), rel=1e-12)
    assert found["VSS"] == pytest.approx(7 * 1.59 * (10 + 0.14 + 1.5 + 0.71), rel=1e-12)


def test_clamp_grows_by_its_row_pitch():
    # two rows add two 7 um fingers, a 3 um drain zone and a 1.96 um source zone to the array
    def fet_um(rows):
        return plan.clamp_cell(rows).trunks[0].height / 1000
    assert fet_um(30) - fet_um(20) == pytest.approx(5 * (2 * 7 + 3 + 1.96), abs=1e-9)


def test_clamp_block_grows_with_ctimer():
    # Ctimer follows the rows, and what does not fit over the array goes in the block above it
    def block_um(rows):
        return plan.clamp_parts(point(clamp_rows=rows))[0] / 1000
    assert block_um(30) > block_um(20) > 0
    assert plan.ctimer_pf(30) == pytest.approx(3 * plan.ctimer_pf(10))


def test_core_run_grows_with_the_clamp_only_in_short_clamp():
    for order in ("own_slot", "die_edge"):
        assert plan.core_run_um(point(order=order, clamp_rows=20)) == pytest.approx(16.56)
    short = plan.core_run_um(point(order="short_clamp"))
    assert short == pytest.approx(16.56 + 12.69 + plan.clamp_height_um(point()), abs=1e-9)


def test_own_slot_takes_two_slots_of_the_deeper_part(monkeypatch):
    pad_um = (2 * 0.7 + 65.4 + 4 * 2 + 2 * 8.5 + 16.56)
    for clamp_um, deeper_um in ((50.0, pad_um), (150.0, 2 * 0.7 + 150 + 2 + 17 + 4)):
        monkeypatch.setattr(plan, "clamp_height_um", lambda _plan, value=clamp_um: value)
        assert plan.slot_area_um2(point()) == pytest.approx(2 * 75 * deeper_um, rel=1e-12)
        assert plan.slot_area_um2(point(order="die_edge")) == pytest.approx(
            75 * (pad_um + clamp_um + 2), rel=1e-12)


# budgets
@pytest.mark.parametrize("order", plan.ORDERS)
def test_zap_sums(order):
    found = plan.budgets(point(order=order))
    assert found.pad_v == pytest.approx(found.pad_over_vdd_v + found.rail_v, rel=1e-12)
    assert found.pad_under_vdd_v == pytest.approx(found.pad_under_vss_v + found.rail_v, rel=1e-12)
    assert found.rail_v > found.clamp_v > 1.0


def test_clamp_share_at_todays_rows_is_todays_clamp():
    slot = ain_top.slot()
    assert plan.clamp_share_v(point()) == pytest.approx(slot_budget.zap_budget(slot).clamp_v, rel=1e-9)


def test_wider_trunks_lower_only_the_rail():
    narrow, wide = plan.budgets(point()), plan.budgets(point(trunk_nm=12000))
    name = "met2 to met4 trunks past the capacitor block"
    for chosen, found in ((point(), narrow), (point(trunk_nm=12000), wide)):
        block_nm = plan.clamp_parts(chosen)[0]
        sheet = 1 / (1 / 0.125 + 1 / 0.047 + 1 / 0.047)
        assert found.vss_side[name] == pytest.approx(sheet * block_nm / (2 * chosen.trunk_nm), rel=1e-12)
    assert wide.vss_side[name] < narrow.vss_side[name]
    assert wide.rail_v < narrow.rail_v
    assert wide.pad_over_vdd_v == narrow.pad_over_vdd_v


# Dp binds the first point (hbm_ps), Dn the second (hbm_nd)
PASSING = {"hbm_ps": dict(dp_strips=8, dp_columns=4, dn_tap_columns=8, clamp_rows=20,
                          trunk_nm=12000, order="short_clamp"),
           "hbm_nd": dict(dp_columns=4, dn_columns=4, clamp_rows=20, trunk_nm=12000,
                          order="short_clamp")}


@pytest.mark.parametrize("binding", sorted(PASSING))
def test_ron_scale_reached_on_both_sides_of_the_limit(binding):
    chosen = point(**PASSING[binding])
    scale = plan.ron_scale_reached(chosen, 5.0)
    assert scale > 1.0
    at = plan.budgets(chosen, scale).zaps()
    assert max(at, key=at.get) == binding
    assert at[binding] == pytest.approx(5.0, abs=1e-9)
    assert max(plan.budgets(chosen, scale * 1.001).zaps().values()) > 5.0
    assert max(plan.budgets(chosen, scale * 0.999).zaps().values()) < 5.0


def test_ron_scale_reached_is_zero_past_the_limit_at_scale_one():
    chosen = point(**PASSING["hbm_ps"])
    worst = max(plan.budgets(chosen).zaps().values())
    assert plan.ron_scale_reached(chosen, worst + 1e-6) > 1.0
    assert plan.ron_scale_reached(chosen, worst - 1e-6) == 0.0
    assert plan.ron_scale_reached(point(), 5.0) == 0.0
    with pytest.raises(plan.PlanError):
        plan.ron_scale_reached(chosen, float("nan"))


# metal rule
def by_name(chosen):
    return {load.name: load for load in plan.loads(chosen)}


def test_dn_tap_straps_just_past_the_rule():
    # a tap between two strips carries one strip's share on 1.59 um of met1, met2 and met3
    capacity = 1.59 * (0.36 + 0.36 + 0.845) * RULE_A_PER_UM2
    fewest = min(count for count in range(1, 40) if (2000 / 1500) / count <= capacity)
    assert by_name(point(dn_strips=fewest))["dn_tap_straps"].ratio <= 1.0
    assert by_name(point(dn_strips=fewest - 1))["dn_tap_straps"].ratio > 1.0
    assert "dn_tap_straps" in {load.name for load in plan.over_rule(point(dn_strips=fewest - 1))}


def test_trunks_just_past_the_rule():
    # each trunk carries half the zap on met2, met3 and met4
    least_nm = (2000 / 1500) / 2 / ((0.36 + 0.845 + 0.845) * RULE_A_PER_UM2) * 1000
    below, above = int(least_nm // 5 * 5), int(least_nm // 5 * 5) + 5
    assert by_name(point(trunk_nm=below))["clamp_trunks"].ratio > 1.0
    assert by_name(point(trunk_nm=above))["clamp_trunks"].ratio <= 1.0


def test_die_edge_rails_beside_the_pad_fail_the_rule():
    over = {load.name: load.ratio for load in plan.over_rule(point(order="die_edge"))}
    beside = (2000 / 1500) / (4.8 * (0.845 + 1.26) * RULE_A_PER_UM2)
    assert over["vdd_side_rail"] == pytest.approx(beside, rel=1e-9)
    assert over["vss_side_rail"] == pytest.approx(beside, rel=1e-9)
    for order in ("own_slot", "short_clamp"):
        names = {load.name for load in plan.loads(point(order=order))}
        assert not names & {"vdd_side_rail", "vss_side_rail"}


def test_loads_are_finite_and_named_once():
    found = plan.loads(point(order="short_clamp"))
    assert len({load.name for load in found}) == len(found)
    assert all(load.capacity_a > 0 and load.current_a > 0 for load in found)


def test_plan_is_frozen():
    with pytest.raises(dataclasses.FrozenInstanceError):
        point().dp_strips = 12
