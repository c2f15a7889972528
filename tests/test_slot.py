import dataclasses

import pytest

from gasketpad import clamp_sizing, pad_sizing, probes, slot_budget, tech
from gasketpad.cells import ain_top
from gasketpad.magic import Rect


def overlaps(first, second):
    return first.x0 < second.x1 and second.x0 < first.x1 and first.y0 < second.y1 and second.y0 < first.y1


def test_ports_in_order_on_their_layers(slot):
    assert [(port.name, port.layer) for port in slot.layout.ports] == [
        ("PAD", tech.MET5), ("CORE", tech.MET2), ("VDD", tech.MET5), ("VSS", tech.MET5)]


def test_rails_run_across_the_slot_on_met4_and_met5(slot):
    left = ain_top.SLOT_EDGE_NM
    right = clamp_sizing.SLOT_WIDTH_NM - ain_top.SLOT_EDGE_NM
    for rail in (slot.vdd_rail, slot.vss_rail):
        assert (rail.x0, rail.x1) == (left, right)
    for layer in (tech.MET4, tech.MET5):
        drawn = slot.layout.on(layer)
        for rail in (slot.vdd_rail, slot.vss_rail):
            assert any(rect.x0 == left and rect.x1 == right and overlaps(rect, rail)
                       for rect in drawn)


def test_rails_stay_clear_of_the_pad_and_its_landing(slot):
    offset = slot_budget.slot_offset(slot, slot.pad.layout.name)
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
    assert box.x0 >= 0 and box.x1 <= clamp_sizing.SLOT_WIDTH_NM


def test_budget_is_within_the_limit(budget):
    assert slot_budget.checked_zap(budget) is budget
    assert budget.pad_v <= clamp_sizing.PAD_LIMIT_V


def test_budgets_of_the_other_zaps_are_within_their_limits(budget):
    assert budget.pad_over_vdd_v <= clamp_sizing.PAD_LIMIT_V
    assert budget.rail_v <= clamp_sizing.RAIL_LIMIT_V


@pytest.mark.parametrize("limit, figure, zap", [
    ("PAD_LIMIT_V", "pad_v", "PAD to VSS"),
    ("PAD_LIMIT_V", "pad_over_vdd_v", "PAD to VDD"),
    ("RAIL_LIMIT_V", "rail_v", "VDD to VSS"),
])
def test_budget_just_past_the_limit_fails(budget, monkeypatch, limit, figure, zap):
    monkeypatch.setattr(clamp_sizing, limit, getattr(budget, figure) - 0.001)
    with pytest.raises(clamp_sizing.SizingError, match=f"zap from {zap} puts"):
        slot_budget.checked_zap(budget)


@pytest.mark.parametrize("limit, figure", [("PAD_LIMIT_V", "pad_v"), ("RAIL_LIMIT_V", "rail_v")])
def test_budget_at_the_limit_passes(budget, monkeypatch, limit, figure):
    monkeypatch.setattr(clamp_sizing, limit, getattr(budget, figure))
    assert slot_budget.checked_zap(budget) is budget


def test_budget_adds_its_items(budget):
    to_vdd = sum(budget.pad_side.values()) + budget.on_ohms + sum(budget.tap_side.values())
    rails = sum(budget.vdd_side.values()) + sum(budget.vss_side.values())
    assert budget.pad_over_vdd_v == pytest.approx(budget.current_a * to_vdd + budget.junction_v)
    assert budget.rail_v == pytest.approx(budget.current_a * rails + budget.clamp_v)
    assert budget.pad_v == pytest.approx(budget.current_a * (to_vdd + rails) + budget.junction_v
                                         + budget.clamp_v)


def test_anode_licons_are_the_pad_sizing_ones(budget):
    pad = pad_sizing.pad()
    assert budget.pad_side["licon on the anodes"] == pytest.approx(
        pad_sizing.pad_side_ohms(pad.dp, pad.dn)[0])


def test_path_without_cuts_fails(slot):
    with pytest.raises(clamp_sizing.SizingError, match="no via4 cut"):
        slot_budget.through_cuts(slot.layout, tech.VIA4, [Rect(0, 0, 10, 10)])


def test_clamp_drop_carries_its_current():
    size = clamp_sizing.clamp()
    drop = clamp_sizing.clamp_drop_v(size, clamp_sizing.HBM_PEAK_A, size.coupling_low)
    current = clamp_sizing.clamp_current(size, drop, drop * size.coupling_low)
    assert current == pytest.approx(clamp_sizing.HBM_PEAK_A, rel=1e-6)


@pytest.mark.parametrize("temp_c", [30.0, 85.0])
def test_junction_matches_a_single_diode_run(temp_c):
    pad = pad_sizing.pad()
    hand = pad_sizing.junction_v(clamp_sizing.HBM_PEAK_A, pad.dp.area_um2, pad.dp.perimeter_um, temp_c)
    simulated = probes.junction_probe(clamp_sizing.HBM_PEAK_A, pad.dp.area_um2, pad.dp.perimeter_um,
                                      temp_c)
    assert hand == pytest.approx(simulated, abs=0.005)


# each part of the PAD to VDD path against a figure that does not hold it
PATH_TOLERANCE = 0.10
ANODE_LICON = "licon on the anodes"
TAP_LICON = "licon on the tap fingers"
# Magic writes each tap contact as two licons in series, from the n-well to
# the tap and from the tap to li, so its fingers hold the licon item twice
FINGER_ITEMS = {TAP_LICON: 2, "mcon on the tap fingers": 1, "met1 tap fingers": 1}
METAL_ITEMS = ("met1 straps to the VDD rail", "via1 at the VDD rail", "via2 at the VDD rail",
               "via3 onto the slot's VDD rail")


def changed(items, name, factor):
    """The items with one of them scaled, or deleted for no factor."""
    items = dict(items)
    if factor is None:
        del items[name]
    else:
        items[name] *= factor
    return items


def finger_ohms(items):
    return sum(FINGER_ITEMS[name] * ohms for name, ohms in items.items() if name in FINGER_ITEMS)


@pytest.fixture(scope="module")
def pad_side():
    return probes.pad_side_probe()


@pytest.fixture(scope="module")
def tap_side(slot):
    return probes.tap_side_probe(slot)


def test_pad_side_matches_the_rc_netlist(budget, pad_side):
    probes.agree(sum(budget.pad_side.values()), pad_side.ohms, PATH_TOLERANCE)


@pytest.mark.parametrize("factor", [None, 2.0])
def test_pad_side_check_catches_a_wrong_anode_licon(budget, pad_side, factor):
    items = changed(budget.pad_side, ANODE_LICON, factor)
    with pytest.raises(probes.SimulationError):
        probes.agree(sum(items.values()), pad_side.ohms, PATH_TOLERANCE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_pad_side_check_catches_a_factor_of_two(budget, pad_side, factor):
    with pytest.raises(probes.SimulationError):
        probes.agree(factor * sum(budget.pad_side.values()), pad_side.ohms, PATH_TOLERANCE)


def test_dp_carries_the_zap_in_the_pad_side_run(pad_side):
    assert 0.99 < pad_side.share <= 1.0


def test_junction_matches_the_slot_run(budget, pad_side):
    assert pad_side.junction_v == pytest.approx(budget.junction_v, abs=0.02)


def test_tap_fingers_match_the_rc_network(budget, tap_side):
    probes.agree(finger_ohms(budget.tap_side), tap_side.finger_ohms, PATH_TOLERANCE)


@pytest.mark.parametrize("factor", [None, 2.0])
def test_tap_finger_check_catches_a_wrong_tap_licon(budget, tap_side, factor):
    items = changed(budget.tap_side, TAP_LICON, factor)
    with pytest.raises(probes.SimulationError):
        probes.agree(finger_ohms(items), tap_side.finger_ohms, PATH_TOLERANCE)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_tap_finger_check_catches_a_factor_of_two(budget, tap_side, factor):
    with pytest.raises(probes.SimulationError):
        probes.agree(factor * finger_ohms(budget.tap_side), tap_side.finger_ohms, PATH_TOLERANCE)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="Magic's rc network of gp_ain_top puts 0.077 Ohm from the tap fingers' "
                   "met1 to the VDD port where the budget's straps and vias hold 0.0555 Ohm, "
                   "because it joins each strap to its top via1 square through 0.60 Ohm")
def test_tap_metal_matches_the_rc_network(budget, tap_side):
    hand = sum(budget.tap_side[name] for name in METAL_ITEMS)
    assert abs(hand / tap_side.metal_ohms - 1) <= PATH_TOLERANCE, (hand, tap_side.metal_ohms)


def test_tap_side_runs_on_every_finger(slot, tap_side):
    assert tap_side.fingers == len(slot.pad.diodes["dp"].tap_rects)


def test_tap_side_without_the_rc_extraction_fails(slot, tmp_path):
    with pytest.raises(FileNotFoundError, match="no rc extraction"):
        probes.tap_side_probe(slot, rc_folder=tmp_path)


def test_unparsed_rc_node_line_fails():
    with pytest.raises(probes.SimulationError, match="unparsed node line"):
        probes.rc_points('rnode "label1x.n1" 0 1.5 1827 0\n', "label1x", "VDD")


def test_resistor_across_nets_fails():
    with pytest.raises(probes.SimulationError, match="joins VDD to another net"):
        probes.rc_network("R1 label1x.n1 label0x.n2 1.0\n", "label1x", "VDD")


def test_rc_unit_needs_the_wells_at_the_strips_centres():
    strips = [Rect(0, 0, 10, 20), Rect(20, 0, 30, 20)]
    points = {"a": (1, 2), "b": (5, 2)}
    assert probes.rc_unit_nm(points, ["a", "b"], strips) == 5.0
    points["b"] = (6, 2)
    with pytest.raises(probes.SimulationError, match="one unit"):
        probes.rc_unit_nm(points, ["a", "b"], strips)


@pytest.mark.parametrize("item, layer, cut", [
    (TAP_LICON, "licon", tech.NTAP_CONTACT),
    ("mcon on the tap fingers", "mcon", tech.MCON),
])
def test_tap_contacts_match_the_gds(slot, budget, item, layer, cut):
    offset = slot_budget.slot_offset(slot, slot.pad.layout.name)
    taps = [tap.moved(0, offset) for tap in slot.pad.diodes["dp"].tap_rects]
    cuts = probes.gds_cuts(probes.SLOT_GDS, layer, taps)
    assert budget.tap_side[item] == pytest.approx(tech.CUT_OHMS[cut] / cuts, rel=1e-9)


def test_tap_contacts_without_the_gds_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        probes.gds_cuts(tmp_path / "gp_ain_top.gds", "licon", [Rect(0, 0, 10, 10)])


@pytest.mark.parametrize("kind", ["p", "n"])
def test_on_resistance_matches_the_kit_cards(kind):
    probes.agree(pad_sizing.DIODE_ON_OHM_UM[kind], probes.esd_on_ohm_um(kind), PATH_TOLERANCE)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_on_resistance_check_catches_a_doubled_fit(kind):
    with pytest.raises(probes.SimulationError):
        probes.agree(2 * pad_sizing.DIODE_ON_OHM_UM[kind], probes.esd_on_ohm_um(kind),
                     PATH_TOLERANCE)


def test_missing_kit_card_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no kit card"):
        probes.esd_card_ohms("p", 100, tmp_path)


@pytest.mark.parametrize("edit", [
    ("r = 1.1994", "r = 1.1994x"),
    ("resd_pdiode_h_100 c0     a1  r = 1.1994\n", ""),
    ("resd_pdiode_h_100 c0     a1", "resd_pdiode_h_100 c0     c1"),
    ("resd_pdiode_h_100", "resd_pdiode_h_100 c0 a1 r = 1.0\nrextra"),
    (".subckt  sky130_fd_pr__esd_rf_diode_pd2nw_11v0_100", ".subckt  nokit_diode"),
])
def test_unreadable_kit_card_fails(tmp_path, edit):
    name = probes.ESD_CARDS["p"].format(100) + ".model.spice"
    text = (probes.kit_cards() / name).read_text()
    assert edit[0] in text
    (tmp_path / name).write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(probes.SimulationError):
        probes.esd_card_ohms("p", 100, tmp_path)


# the other zaps' budgets against one bench point each, ss at 85 C, 2 ns rise
@pytest.fixture(scope="module")
def zaps(zap_runs):
    return {bench: zap_runs[f"{bench}_ss_hot"][0] for bench in ("hbm_pd", "hbm_rail")}


def injected_v(budget):
    """What the bench's joins of Dp's wells to VDD drop at the zap's peak, V.

    The HBM benches join each well to VDD through the budget's own
    on-resistance and tap side, so that part is taken out of both figures.
    Taking it out of both leaves the floor of the one-sided check where it
    was, and makes its cap of 25 % over the bench tighter than on the whole
    figures.
    The source's peak, 2 kV less PAD's 2.8 V over 1500 Ohm, is within 0.2 %
    of the budget's current.
    """
    ohm_um = slot_budget.diode_series_ohm_um(budget)["p"]
    return budget.current_a * ohm_um / pad_sizing.pad().dp.tap_facing_edge_um


def test_pad_to_vdd_budget_matches_its_bench(budget, zaps):
    probes.budget_covers(budget.pad_over_vdd_v - injected_v(budget),
                         zaps["hbm_pd"]["pad_peak_v"] - injected_v(budget))


def test_rail_budget_matches_its_bench(budget, zaps):
    probes.budget_covers(budget.rail_v, zaps["hbm_rail"]["vdd_peak_v"])


def test_rail_budget_at_the_benchs_corner_matches_its_bench(slot, zaps):
    at_bench = slot_budget.bench_budget(slot, "ss", 85.0, "high")
    probes.budget_covers(at_bench.rail_v, zaps["hbm_rail"]["vdd_peak_v"])


def test_rail_check_at_the_benchs_corner_catches_a_halved_clamp(slot, zaps):
    at_bench = slot_budget.bench_budget(slot, "ss", 85.0, "high")
    halved = dataclasses.replace(at_bench, clamp_v=at_bench.clamp_v / 2)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(halved.rail_v, zaps["hbm_rail"]["vdd_peak_v"])


def test_pad_to_vdd_check_catches_a_doubled_junction(budget, zaps):
    doubled = dataclasses.replace(budget, junction_v=2 * budget.junction_v)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(doubled.pad_over_vdd_v - injected_v(budget),
                             zaps["hbm_pd"]["pad_peak_v"] - injected_v(budget))


def test_rail_check_catches_a_halved_clamp(budget, zaps):
    halved = dataclasses.replace(budget, clamp_v=budget.clamp_v / 2)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(halved.rail_v, zaps["hbm_rail"]["vdd_peak_v"])
