import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from gasketpad import probes, sizing, tech
from gasketpad.cells import ain_top
from gasketpad.magic import Rect


@pytest.fixture(scope="module")
def slot():
    return ain_top.slot()


@pytest.fixture(scope="module")
def budget(slot):
    return sizing.zap_budget(slot)


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def test_ports_in_order_on_their_layers(slot):
    assert [(port.name, port.layer) for port in slot.layout.ports] == [
        ("PAD", tech.MET5), ("CORE", tech.MET2), ("VDD", tech.MET5), ("VSS", tech.MET5)]


def test_rails_run_across_the_slot_on_met4_and_met5(slot):
    left = ain_top.SLOT_EDGE_NM
    right = sizing.SLOT_WIDTH_NM - ain_top.SLOT_EDGE_NM
    for rail in (slot.vdd_rail, slot.vss_rail):
        assert (rail.x0, rail.x1) == (left, right)
    for layer in (tech.MET4, tech.MET5):
        drawn = slot.layout.on(layer)
        for rail in (slot.vdd_rail, slot.vss_rail):
            assert any(rect.x0 == left and rect.x1 == right and overlaps(rect, rail)
                       for rect in drawn)


def test_rails_stay_clear_of_the_pad_and_its_landing(slot):
    offset = sizing.slot_offset(slot, slot.pad.layout.name)
    pad = slot.pad.pad.metal5.moved(0, offset)
    landing = slot.pad.landing.moved(0, offset)
    opening = slot.pad.pad.opening.moved(0, offset)
    for rect in slot.layout.on(tech.MET4) + slot.layout.on(tech.MET5):
        if rect == opening:
            continue
        assert not overlaps(rect, landing)
        assert not overlaps(rect, pad)


def test_core_leaves_at_the_inner_edge(slot):
    core = slot.layout.port_rect("CORE")
    assert core.y0 == ain_top.SLOT_EDGE_NM


def test_slot_fits_its_width(slot):
    box = slot.layout.bbox()
    assert box.x0 >= 0 and box.x1 <= sizing.SLOT_WIDTH_NM


def test_budget_is_within_the_limit(budget):
    assert sizing.checked_zap(budget) is budget
    assert budget.pad_v <= sizing.PAD_LIMIT_V


def test_budgets_of_the_other_zaps_are_within_their_limits(budget):
    assert budget.pad_over_vdd_v <= sizing.PAD_LIMIT_V
    assert budget.rail_v <= sizing.RAIL_LIMIT_V


@pytest.mark.parametrize("limit, figure, zap", [
    ("PAD_LIMIT_V", "pad_v", "PAD to VSS"),
    ("PAD_LIMIT_V", "pad_over_vdd_v", "PAD to VDD"),
    ("RAIL_LIMIT_V", "rail_v", "VDD to VSS"),
])
def test_budget_just_past_the_limit_fails(budget, monkeypatch, limit, figure, zap):
    monkeypatch.setattr(sizing, limit, getattr(budget, figure) - 0.001)
    with pytest.raises(sizing.SizingError, match=f"zap from {zap} puts"):
        sizing.checked_zap(budget)


@pytest.mark.parametrize("limit, figure", [("PAD_LIMIT_V", "pad_v"), ("RAIL_LIMIT_V", "rail_v")])
def test_budget_at_the_limit_passes(budget, monkeypatch, limit, figure):
    monkeypatch.setattr(sizing, limit, getattr(budget, figure))
    assert sizing.checked_zap(budget) is budget


def test_budget_adds_its_items(budget):
    to_vdd = sum(budget.pad_side.values()) + budget.on_ohms + sum(budget.tap_side.values())
    rails = sum(budget.vdd_side.values()) + sum(budget.vss_side.values())
    assert budget.pad_over_vdd_v == pytest.approx(budget.current_a * to_vdd + budget.junction_v)
    assert budget.rail_v == pytest.approx(budget.current_a * rails + budget.clamp_v)
    assert budget.pad_v == pytest.approx(budget.current_a * (to_vdd + rails) + budget.junction_v
                                         + budget.clamp_v)


def test_anode_licons_are_the_pad_sizing_ones(budget):
    pad = sizing.pad()
    assert budget.pad_side["licon on the anodes"] == pytest.approx(
        sizing.pad_side_ohms(pad.dp, pad.dn)[0])


def test_path_without_cuts_fails(slot):
    with pytest.raises(sizing.SizingError, match="no via4 cut"):
        sizing.through_cuts(slot.layout, tech.VIA4, [Rect(0, 0, 10, 10)])


def test_clamp_drop_carries_its_current():
    size = sizing.clamp()
    drop = sizing.clamp_drop_v(size, sizing.HBM_PEAK_A, size.coupling_low)
    current = sizing.clamp_current(size, drop, drop * size.coupling_low)
    assert current == pytest.approx(sizing.HBM_PEAK_A, rel=1e-6)


@pytest.mark.parametrize("temp_c", [30.0, 85.0])
def test_junction_matches_a_single_diode_run(temp_c):
    pad = sizing.pad()
    hand = sizing.junction_v(sizing.HBM_PEAK_A, pad.dp.area_um2, pad.dp.perimeter_um, temp_c)
    simulated = probes.junction_probe(sizing.HBM_PEAK_A, pad.dp.area_um2, pad.dp.perimeter_um,
                                      temp_c)
    assert hand == pytest.approx(simulated, abs=0.005)


@pytest.fixture(scope="module")
def path_probe():
    return probes.zap_path_probe()


def test_path_resistance_matches_the_rc_netlist(budget, path_probe):
    resistance, junction = path_probe
    probes.agree(budget.pad_to_vdd_ohms, resistance)
    assert junction == pytest.approx(budget.junction_v, abs=0.02)


def test_path_check_catches_a_doubled_on_resistance(budget, path_probe):
    resistance, _ = path_probe
    doubled = dataclasses.replace(budget, on_ohms=2 * budget.on_ohms)
    with pytest.raises(probes.SimulationError):
        probes.agree(doubled.pad_to_vdd_ohms, resistance)


# the other zaps' budgets against one bench point each, ss at 85 C, 2 ns rise
@pytest.fixture(scope="module")
def zaps():
    benches = ("hbm_pd", "hbm_rail")
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        return dict(zip(benches, pool.map(probes.zap_bench, benches)))


def test_pad_to_vdd_budget_matches_its_bench(budget, zaps):
    probes.agree(budget.pad_over_vdd_v, zaps["hbm_pd"]["pad_peak_v"])


def test_rail_budget_matches_its_bench(budget, zaps):
    probes.agree(budget.rail_v, zaps["hbm_rail"]["vdd_peak_v"])


def test_pad_to_vdd_check_catches_a_doubled_junction(budget, zaps):
    doubled = dataclasses.replace(budget, junction_v=2 * budget.junction_v)
    with pytest.raises(probes.SimulationError):
        probes.agree(doubled.pad_over_vdd_v, zaps["hbm_pd"]["pad_peak_v"])


def test_rail_check_catches_a_halved_clamp(budget, zaps):
    halved = dataclasses.replace(budget, clamp_v=budget.clamp_v / 2)
    with pytest.raises(probes.SimulationError):
        probes.agree(halved.rail_v, zaps["hbm_rail"]["vdd_peak_v"])
