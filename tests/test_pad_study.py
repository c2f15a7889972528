import dataclasses
import math

import pytest

from gasketpad import pad_study, plan
from gasketpad.plan import Load


def a_plan(**changes):
    sizes = dict(dp_strips=8, dp_length_nm=10000, dp_columns=4, dn_strips=6, dn_length_nm=10000,
                 dn_columns=2, dp_tap_columns=5, dn_tap_columns=5, clamp_rows=10, trunk_nm=6000,
                 order="short_clamp")
    sizes.update(changes)
    return plan.Plan(**sizes)


def a_point(zap=4.0, cap=280.0, scale=1.5, over=(), fits=True, area=20000.0, **changes):
    zaps = {name: zap for name in pad_study.ZAPS}
    return pad_study.Point(a_plan(**changes), zaps, {"vss": cap - 10, "half": cap - 20, "vdd": cap},
                           scale, tuple(over), fits, area)


# the accept rule, a step past each limit
def test_point_inside_every_limit_is_accepted():
    assert pad_study.accepted(a_point())


@pytest.mark.parametrize("zap, cap", [(4.8, 280.0), (4.0, 285.0)])
def test_point_at_a_limit_is_accepted(zap, cap):
    assert pad_study.accepted(a_point(zap=zap, cap=cap))


@pytest.mark.parametrize("name", pad_study.ZAPS)
def test_one_zap_just_over_4_8_v_is_refused(name):
    point = a_point()
    point.zaps[name] = 4.801
    assert not pad_study.accepted(point)


def test_capacitance_just_over_285_ff_at_one_bias_is_refused():
    point = dataclasses.replace(a_point(), cap_ff={"vss": 285.01, "half": 200.0, "vdd": 250.0})
    assert not pad_study.accepted(point)


def test_one_load_over_the_rule_is_refused():
    assert not pad_study.accepted(a_point(over=[Load("dp_stack_via1", 1.01, 1.0)]))


def test_point_that_does_not_fit_is_refused():
    assert not pad_study.accepted(a_point(fits=False))


@pytest.mark.parametrize("field, value", [("scale", math.nan), ("area_um2", math.inf)])
def test_point_with_a_figure_that_is_no_number_fails(field, value):
    with pytest.raises(pad_study.StudyError):
        pad_study.accepted(dataclasses.replace(a_point(), **{field: value}))


def test_point_without_a_zap_fails():
    point = a_point()
    del point.zaps["hbm_nd"]
    with pytest.raises(pad_study.StudyError, match="lacks"):
        pad_study.accepted(point)


# the choice between unequal points, in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_larger_scale(order):
    small, large = a_point(scale=1.4, dp_strips=10), a_point(scale=1.6, area=30000.0, dp_strips=12)
    assert pad_study.choose([small, large][::order]) is large


@pytest.mark.parametrize("order", [1, -1])
def test_choice_between_equal_scales_takes_the_smaller_slot(order):
    large, small = a_point(area=30000.0, dp_strips=10), a_point(area=20000.0, dp_strips=12)
    assert pad_study.choose([large, small][::order]) is small


@pytest.mark.parametrize("order", [1, -1])
def test_choice_passes_over_a_refused_point(order):
    refused, kept = a_point(scale=3.0, cap=300.0, dp_strips=10), a_point(scale=1.1, dp_strips=12)
    assert pad_study.choose([refused, kept][::order]) is kept


def test_search_with_no_accepted_point_fails_and_names_the_nearest():
    with pytest.raises(pad_study.StudyError, match="no point is accepted") as refusal:
        pad_study.choose([a_point(cap=290.0, dp_strips=10), a_point(zap=4.9, dp_strips=12)])
    assert "290.0 fF" in str(refusal.value)


def test_no_points_fail():
    with pytest.raises(pad_study.StudyError):
        pad_study.choose([])


# the scale reached
def side(zap_v, slope_v, key="dp"):
    return pad_study.Side(key, 8, 10000, 4, 5, zap_v, slope_v, (100.0, 100.0, 100.0), 30000, 20000, ())


def test_scale_reached_by_hand():
    # PAD over VSS at 2.0 + 2.5 V with 0.25 V of on-resistance: 0.5 V more is two more scales
    assert pad_study.scale_reached(2.5, side(2.0, 0.25), side(1.0, 0.1, "dn")) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_scale_reached_is_the_smaller_of_the_sides(order):
    first, second = side(2.0, 0.25), side(2.0, 0.5, "dn")
    dp, dn = (first, second)[::order]
    assert pad_study.scale_reached(2.5, dp, dn) == pytest.approx(2.0)


def test_scale_over_the_limit_at_one_is_none():
    assert pad_study.scale_reached(2.5, side(2.6, 0.25), side(1.0, 0.1, "dn")) == 0.0
    assert pad_study.scale_reached(2.5, side(2.5, 0.25), side(1.0, 0.1, "dn")) == pytest.approx(1.0)


# the front
@pytest.mark.parametrize("order", [1, -1])
def test_front_keeps_what_nothing_beats(order):
    items = [(1, 5), (2, 4), (3, 6), (2, 5)][::order]
    assert pad_study.front(items, lambda item: item) == [(1, 5), (2, 4)]


def test_ctimer_follows_the_rows():
    assert plan.ctimer_pf(20) == pytest.approx(2 * plan.ctimer_pf(10))


# the search's separate sides against the whole point
@pytest.fixture(scope="module")
def whole():
    from gasketpad import pad_cap
    from gasketpad.cells import ain

    tables = pad_cap.read_tables()
    pad_cell = ain.pad_cell()
    cell_parts = pad_cap.drawn_parts(pad_cell)
    junctions = pad_cap.drawn_junctions(pad_cell)
    config = pad_study.configs(rows=(20,), trunks=(12000,), orders=("short_clamp",))[0]
    dp = pad_study.sides("dp", tables, strips=(8,), lengths=(15000,), columns=(4,), taps=(5,))[0]
    dn = pad_study.sides("dn", tables, strips=(6,), lengths=(10000,), columns=(3,), taps=(6,))[0]
    point = pad_study.point_of(config, dp, dn, pad_study.fixed_ff(config, cell_parts, junctions, tables))
    return point, pad_cell, cell_parts, tables


def test_search_takes_each_zap_of_the_whole_point(whole):
    point = whole[0]
    assert point.zaps == pytest.approx(plan.budgets(point.plan).zaps(), rel=1e-12)


def test_search_takes_the_scale_of_the_whole_point(whole):
    point = whole[0]
    assert point.scale == pytest.approx(plan.ron_scale_reached(point.plan), rel=1e-12)


def test_search_takes_the_capacitance_of_the_whole_point(whole):
    from gasketpad import pad_cap

    point, pad_cell, cell_parts, tables = whole
    parts = pad_study.point_parts(point, cell_parts, tables)
    junctions = pad_cap.planned_junctions(plan.block(point.plan, "dp").shape,
                                          plan.block(point.plan, "dn").shape, pad_cell)
    assert point.cap_ff == pytest.approx(pad_cap.capacitance_ff(parts, junctions), rel=1e-9)


def test_search_takes_the_fit_and_the_rule_of_the_whole_point(whole):
    point = whole[0]
    assert point.fits == plan.fits(point.plan)
    assert sorted(load.name for load in point.over) == sorted(load.name for load in plan.over_rule(point.plan))


# the commit that the page names
def test_commit_from_a_loose_ref(tmp_path):
    (tmp_path / ".git" / "refs" / "heads").mkdir(parents=True)
    (tmp_path / ".git" / "HEAD").write_text("ref: refs/heads/main\n")
    (tmp_path / ".git" / "refs" / "heads" / "main").write_text("0123456789abcdef0123456789abcdef01234567\n")
    assert pad_study.commit(tmp_path) == "0123456"


def test_commit_from_packed_refs(tmp_path):
    (tmp_path / ".git").mkdir()
    (tmp_path / ".git" / "HEAD").write_text("ref: refs/heads/main\n")
    (tmp_path / ".git" / "packed-refs").write_text(
        "# pack-refs with: peeled\nabcdef0123456789abcdef0123456789abcdef01 refs/heads/main\n")
    assert pad_study.commit(tmp_path) == "abcdef0"


@pytest.mark.parametrize("head", [None, "ref: refs/heads/gone\n", "not a hash\n"])
def test_commit_that_cannot_be_read_fails(tmp_path, head):
    (tmp_path / ".git").mkdir()
    if head:
        (tmp_path / ".git" / "HEAD").write_text(head)
    with pytest.raises(pad_study.StudyError):
        pad_study.commit(tmp_path)


@pytest.mark.parametrize("first, second", [("a tap finger of Dn 750 nm wide holds fewer than 2 mcon columns",
                                            "a tap finger of Dn 410 nm wide holds fewer than 2 mcon columns")])
def test_refusals_of_one_kind_count_together(first, second):
    assert pad_study.refusal(first) == pad_study.refusal(second) == \
        "a tap finger of Dn N nm wide holds fewer than N mcon columns"
