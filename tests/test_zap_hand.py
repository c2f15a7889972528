import dataclasses
import math

import pytest

from gasketpad import clamp_sizing, pad_sizing, probes, slot_budget

# hbm_ps with the 2 ns rise at two locked corners: process, temp, res, cap
CORNERS = {"ss_hot": ("ss", 85.0, "high", "high"), "ff_cold": ("ff", -40.0, "low", "low")}


@pytest.fixture(scope="module")
def design(budget):
    return slot_budget.pad_zap(budget)


@pytest.fixture(scope="module")
def pad_size():
    return pad_sizing.pad()


@pytest.fixture(scope="module")
def bench_budgets(slot):
    return {name: slot_budget.bench_budget(slot, process, temp_c, cap)
            for name, (process, temp_c, _, cap) in CORNERS.items()}


@pytest.fixture(scope="module")
def hand(bench_budgets):
    return {name: slot_budget.pad_zap(bench_budgets[name], CORNERS[name][1]) for name in CORNERS}


@pytest.fixture(scope="module")
def zaps(zap_runs):
    return {name: zap_runs[f"hbm_ps_{name}"] for name in CORNERS}


def riso_current_at_peak(zaps, name, high="v(pad)", low="v(core)"):
    return probes.difference_at_peak(zaps[name][1], high, low) / pad_sizing.riso_ohms("low")


# the hand equations
def test_pad_zap_takes_the_budget_path(budget, design):
    assert design.pad_v == budget.pad_v
    assert design.vdd_v == budget.rail_v


def test_core_is_vdd_and_dp2s_drop(design):
    assert design.core_v == pytest.approx(
        design.vdd_v + design.secondary_v + design.riso_a * design.secondary_ohms)


def test_riso_current_is_pad_less_core_over_riso(design):
    assert design.riso_ohms == pad_sizing.riso_ohms("low")
    assert design.riso_a * design.riso_ohms == pytest.approx(design.pad_v - design.core_v, rel=1e-6)


def test_dp2_drop_is_its_junction_at_riso_current(design, pad_size):
    dp2 = pad_size.dp2
    assert design.secondary_v == pytest.approx(
        pad_sizing.junction_v(design.riso_a, dp2.area_um2, dp2.perimeter_um, slot_budget.ZAP_CORNER[1]))


def test_dp2_series_is_its_own_not_the_benches(design, pad_size):
    dp2 = pad_size.dp2
    assert design.secondary_ohms == pad_sizing.zap_ohms("p", dp2)
    injected = slot_budget.diode_series_ohm_um()["p"] / dp2.tap_facing_edge_um
    assert design.secondary_ohms != pytest.approx(injected, rel=0.2)


def test_doubled_riso_takes_less_current(budget, design):
    doubled = slot_budget.pad_zap(budget, riso=2 * design.riso_ohms)
    assert doubled.riso_a < design.riso_a
    assert doubled.core_v < design.core_v


@pytest.mark.parametrize("riso", [0.0, -220.0, math.nan, math.inf])
def test_pad_zap_refuses_a_riso_that_is_no_resistor(budget, riso):
    with pytest.raises(clamp_sizing.SizingError, match="Riso of"):
        slot_budget.pad_zap(budget, riso=riso)


def test_pad_zap_refuses_pad_under_vdd(budget):
    with pytest.raises(clamp_sizing.SizingError, match="PAD over VDD"):
        slot_budget.pad_zap(dataclasses.replace(budget, junction_v=-10.0))


def test_bench_budget_takes_the_corners_ctimer_without_margin(slot, budget):
    size = clamp_sizing.clamp()
    high = slot_budget.bench_budget(slot, "ss", 85.0, "high", size)
    drive = clamp_sizing.coupling(clamp_sizing.CTIMER_PF * (1 + clamp_sizing.CTIMER_SPREAD), size.width_um)
    assert high.clamp_v == pytest.approx(clamp_sizing.clamp_drop_v(size, budget.current_a, drive))
    assert high.clamp_v < budget.clamp_v
    assert dataclasses.replace(high, clamp_v=budget.clamp_v) == budget


def test_corner_ctimer_spreads_both_ways():
    low, nominal, high = (clamp_sizing.corner_ctimer_pf(cap) for cap in ("low", None, "high"))
    assert (low, nominal, high) == pytest.approx((28.16, 32.0, 35.84))


def test_corner_ctimer_refuses_an_unknown_corner():
    with pytest.raises(ValueError, match="capacitor corner"):
        clamp_sizing.corner_ctimer_pf("nokit")


# Riso's rating
def test_rating_is_two_milliamps_per_micron():
    assert pad_sizing.riso_rating_a() == pytest.approx(0.002 * 5.73)


def test_riso_bound_and_current_are_within_the_rating(pad_size, design):
    assert slot_budget.checked_riso(pad_size, design) <= pad_sizing.riso_rating_a()


@pytest.mark.parametrize("share", [0.5, 2.0])
def test_rating_check_takes_the_larger_in_either_order(pad_size, design, monkeypatch, share):
    monkeypatch.setattr(pad_sizing, "riso_rating_a", lambda: 1.0)
    zap = dataclasses.replace(design, riso_a=share * pad_size.riso_peak_a)
    assert slot_budget.checked_riso(pad_size, zap) == max(pad_size.riso_peak_a, zap.riso_a)


def with_larger(design, pad_size, larger):
    """The design's zap, or one whose current at the peak is 1.5 times the bound."""
    if larger == "bound":
        return design
    return dataclasses.replace(design, riso_a=1.5 * pad_size.riso_peak_a)


@pytest.mark.parametrize("larger", ["bound", "current at the zap's peak"])
def test_rating_just_under_the_larger_fails(pad_size, design, monkeypatch, larger):
    zap = with_larger(design, pad_size, larger)
    top = max(pad_size.riso_peak_a, zap.riso_a)
    monkeypatch.setattr(pad_sizing, "riso_rating_a", lambda: top * (1 - 1e-6))
    with pytest.raises(clamp_sizing.SizingError, match=f"Riso's {larger} of"):
        slot_budget.checked_riso(pad_size, zap)


@pytest.mark.parametrize("larger", ["bound", "current at the zap's peak"])
def test_rating_at_the_larger_passes(pad_size, design, monkeypatch, larger):
    zap = with_larger(design, pad_size, larger)
    top = max(pad_size.riso_peak_a, zap.riso_a)
    monkeypatch.setattr(pad_sizing, "riso_rating_a", lambda: top)
    assert slot_budget.checked_riso(pad_size, zap) == top


def test_rating_check_refuses_nan(pad_size, design):
    with pytest.raises(clamp_sizing.SizingError, match="current at the zap's peak of nan"):
        slot_budget.checked_riso(pad_size, dataclasses.replace(design, riso_a=math.nan))


def test_report_prints_the_new_figures(design, pad_size):
    report = slot_budget.report()
    assert f"riso_zap_ma = {design.riso_a * 1e3:.2f}\n" in report
    assert f"riso_bound_ma = {pad_size.riso_peak_a * 1e3:.2f}\n" in report
    assert f"zap_vdd_v = {design.vdd_v:.3f}\n" in report
    assert f"zap_core_v = {design.core_v:.3f}\n" in report


# the waveform readers
def waves(pad, core, current):
    return {"time": [0.0, 1.0, 2.0], "v(pad)": pad, "v(core)": core, "i(lhbm)": current}


@pytest.mark.parametrize("pad, expected", [([3.0, 2.0, 1.0], 3.0), ([1.0, 2.0, 3.0], 3.0)])
def test_largest_difference_in_either_order(pad, expected):
    assert probes.largest_difference(waves(pad, [0.0, 0.0, 0.0], [0.0, 0.0, 0.0])) == expected


@pytest.mark.parametrize("current, expected", [([1.3, 0.5, 0.1], 3.0), ([0.1, 0.5, 1.3], 1.0)])
def test_difference_at_the_current_peak_in_either_order(current, expected):
    assert probes.difference_at_peak(waves([3.0, 2.0, 1.0], [0.0, 0.0, 0.0], current)) == expected


def test_difference_without_core_fails():
    broken = waves([1.0, 2.0, 3.0], [0.0, 0.0, 0.0], [0.0, 1.0, 0.0])
    del broken["v(core)"]
    with pytest.raises(probes.SimulationError, match="no v\\(core\\)"):
        probes.largest_difference(broken)


def test_difference_of_unequal_lengths_fails():
    with pytest.raises(probes.SimulationError, match="points"):
        probes.largest_difference(waves([1.0, 2.0, 3.0], [0.0, 0.0], [0.0, 1.0, 0.0]))


def test_difference_without_the_current_fails():
    broken = waves([1.0, 2.0, 3.0], [0.0, 0.0, 0.0], [0.0, 1.0])
    with pytest.raises(probes.SimulationError, match="i\\(lhbm\\)"):
        probes.difference_at_peak(broken)


@pytest.mark.parametrize("pad, current", [([1.0, math.nan, 3.0], [0.0, 1.0, 0.0]),
                                          ([1.0, 2.0, 3.0], [0.0, math.nan, 0.0])])
def test_difference_refuses_nan(pad, current):
    with pytest.raises(probes.SimulationError, match="not finite"):
        probes.difference_at_peak(waves(pad, [0.0, 0.0, 0.0], current))


def test_difference_of_no_points_fails():
    with pytest.raises(probes.SimulationError, match="points"):
        probes.largest_difference(waves([], [], []))


# the one-sided check of a zap budget against its bench
@pytest.mark.parametrize("hand", [4.0, 5.0])
def test_budget_at_either_end_passes(hand):
    assert probes.budget_covers(hand, 4.0) == hand / 4.0


@pytest.mark.parametrize("hand", [4.0 * (1 - 1e-6), 5.0 * (1 + 1e-6)])
def test_budget_just_past_either_end_fails(hand):
    with pytest.raises(probes.SimulationError, match="outside 0 to \\+25 %"):
        probes.budget_covers(hand, 4.0)


@pytest.mark.parametrize("hand, bench", [(math.nan, 4.0), (4.0, math.nan), (4.0, math.inf)])
def test_budget_check_refuses_nan(hand, bench):
    with pytest.raises(probes.SimulationError, match="non-finite"):
        probes.budget_covers(hand, bench)


@pytest.mark.parametrize("bench", [0.0, -4.0])
def test_budget_check_refuses_a_bench_that_is_not_positive(bench):
    with pytest.raises(probes.SimulationError, match="non-positive"):
        probes.budget_covers(4.0, bench)


def test_budget_check_refuses_a_negative_allowance():
    with pytest.raises(probes.SimulationError, match="negative allowance"):
        probes.budget_covers(4.0, 4.0, over=-0.1)


# the hand figures against hbm_ps at ss_hot and ff_cold, 2 ns rise
def test_pad_budget_matches_its_bench(budget, zaps):
    probes.budget_covers(budget.pad_v, zaps["ss_hot"][0]["pad_peak_v"])


def test_pad_check_catches_the_rail_left_out(budget, zaps):
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(budget.pad_over_vdd_v, zaps["ss_hot"][0]["pad_peak_v"])


def test_pad_check_catches_a_doubled_clamp(budget, zaps):
    doubled = dataclasses.replace(budget, clamp_v=2 * budget.clamp_v)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(doubled.pad_v, zaps["ss_hot"][0]["pad_peak_v"])


def test_pad_check_catches_dps_junction_left_out(budget, zaps):
    # 12 % under the bench, inside a two-sided 20 %
    without = dataclasses.replace(budget, junction_v=0.0)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(without.pad_v, zaps["ss_hot"][0]["pad_peak_v"])


def test_vdd_matches_its_bench(hand, zaps):
    probes.budget_covers(hand["ss_hot"].vdd_v, zaps["ss_hot"][0]["vdd_peak_v"])


def test_vdd_check_catches_a_halved_clamp(bench_budgets, zaps):
    budget = bench_budgets["ss_hot"]
    halved = slot_budget.pad_zap(dataclasses.replace(budget, clamp_v=budget.clamp_v / 2))
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(halved.vdd_v, zaps["ss_hot"][0]["vdd_peak_v"])


def test_core_matches_its_bench_at_the_rows_worst_corner(hand, zaps):
    probes.agree(hand["ff_cold"].core_v, zaps["ff_cold"][0]["core_peak_v"])


def test_core_check_catches_dp2s_junction_left_out(bench_budgets, zaps, monkeypatch):
    monkeypatch.setattr(pad_sizing, "junction_v", lambda *args, **kwargs: 0.0)
    without = slot_budget.pad_zap(bench_budgets["ff_cold"], CORNERS["ff_cold"][1])
    with pytest.raises(probes.SimulationError):
        probes.agree(without.core_v, zaps["ff_cold"][0]["core_peak_v"])


def test_core_check_catches_core_on_vdd(hand, zaps):
    with pytest.raises(probes.SimulationError):
        probes.agree(hand["ff_cold"].vdd_v, zaps["ff_cold"][0]["core_peak_v"])


def test_riso_current_matches_its_bench_at_the_zaps_peak(hand, zaps):
    probes.agree(hand["ff_cold"].riso_a, riso_current_at_peak(zaps, "ff_cold"))


def test_riso_check_catches_a_doubled_riso(bench_budgets, zaps):
    doubled = slot_budget.pad_zap(bench_budgets["ff_cold"], CORNERS["ff_cold"][1],
                             riso=2 * pad_sizing.riso_ohms("low"))
    with pytest.raises(probes.SimulationError):
        probes.agree(doubled.riso_a, riso_current_at_peak(zaps, "ff_cold"))


def test_riso_check_catches_a_swapped_sense(hand, zaps):
    with pytest.raises(probes.SimulationError):
        probes.agree(hand["ff_cold"].riso_a,
                     riso_current_at_peak(zaps, "ff_cold", high="v(core)", low="v(pad)"))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "Riso's largest current is on the zap's first 0.15 ns, not at its peak: PAD jumps to 3.2 V "
    "before the clamp turns on while CORE's 1 pF load holds CORE near 0.7 V, so PAD less CORE "
    "reaches 2.21 V (10.02 mA over Riso low) against 1.59 V (7.21 mA) at the peak, at ff_cold "
    "with the 2 ns rise"))
def test_riso_current_matches_the_largest_simulated(hand, zaps):
    simulated = probes.largest_difference(zaps["ff_cold"][1]) / pad_sizing.riso_ohms("low")
    assert abs(hand["ff_cold"].riso_a / simulated - 1) <= probes.TOLERANCE


def test_rating_figure_covers_the_largest_simulated_current(pad_size, design, zaps):
    simulated = probes.largest_difference(zaps["ff_cold"][1]) / pad_sizing.riso_ohms("low")
    assert slot_budget.checked_riso(pad_size, design) >= simulated
