import dataclasses
import math

import pytest

from gasketpad import clamp_sizing, hbm, pad_sizing, probes, slot_budget, tech
from gasketpad.magic import Layout, Rect

# each part of Dn's path against Magic's rc network, without the HBM rewrite
TOLERANCE = 0.20
# Dn's VSS wiring, as tight as Dp's path
WIRING_TOLERANCE = 0.10
TAP_LICON = "licon on the tap fingers"
FINGER_METAL = "met1 tap fingers"
STRAP = "met1 strap to gp_ain's VSS rail"
LADDER = "li along the strips to their mcons"


@pytest.fixture(scope="module")
def negative(slot, budget):
    return slot_budget.negative_budget(slot, budget)


@pytest.fixture(scope="module")
def vss_net(slot):
    return probes.primary_net(slot, "dn", "VSS")


@pytest.fixture(scope="module")
def tap_side(slot, vss_net):
    return probes.tap_side(slot, vss_net, "dn")


@pytest.fixture(scope="module")
def cathode_side(slot):
    return probes.cathode_side_probe(slot)


def metal_ohms(wiring):
    """The wiring past the fingers' met1, which Magic writes in the fingers' own resistors."""
    return sum(ohms for name, ohms in wiring.items() if name != FINGER_METAL)


def finger_ohms(negative, licon_count=2):
    """A finger's items as Magic writes them, each tap licon counted twice."""
    return (licon_count * negative.tap_side[TAP_LICON] + negative.tap_side["mcon on the tap fingers"]
            + negative.vss_wiring[FINGER_METAL])


def strap_rect(slot):
    """Dn's strap between gp_ain's VSS rail and the ring, in the slot."""
    offset = slot_budget.slot_offset(slot, slot.pad.layout.name)
    return slot.pad.vss_strap.moved(0, offset)


def narrowed(network, rect, factor=2.0):
    """A copy of the network with every resistor that has a node inside the rectangle scaled, and how many were.

    Magic writes the strap's run as few long resistors from one node on it,
    to its ends and into its via stack and the tap bus, so a strap of half
    the width doubles each of them.
    """
    def inside(node):
        x, y = (value * network.unit_nm for value in network.points[node])
        return rect.x0 < x < rect.x1 and rect.y0 < y < rect.y1

    scaled = [(first, second, ohms * factor if inside(first) or inside(second) else ohms)
              for first, second, ohms in network.resistors]
    count = sum(1 for old, new in zip(network.resistors, scaled) if old[2] != new[2])
    return dataclasses.replace(network, resistors=scaled), count


# the budget's arithmetic
def test_negative_budget_adds_its_items(negative):
    dn = (sum(negative.pad_side.values()) + negative.on_ohms + sum(negative.tap_side.values())
          + sum(negative.vss_wiring.values()))
    assert negative.pad_under_vss_v == pytest.approx(negative.current_a * dn + negative.junction_v)
    assert negative.pad_under_vdd_v == pytest.approx(negative.pad_under_vss_v + negative.rail_v)


def test_zap_against_vdd_takes_the_positive_budgets_rail(budget, negative):
    assert negative.rail_v == pytest.approx(budget.rail_v)
    assert negative.clamp_v == budget.clamp_v


def test_zap_against_vdd_takes_the_clamp_at_a_benchs_corner(slot):
    at_bench = slot_budget.bench_budget(slot, "ss", 85.0, "high")
    assert slot_budget.negative_budget(slot, at_bench).rail_v == pytest.approx(at_bench.rail_v)


def test_on_resistance_is_the_kit_fit_over_dns_edge(negative):
    edge = pad_sizing.pad().dn.tap_facing_edge_um
    assert negative.on_ohms == pytest.approx(pad_sizing.DIODE_ON_OHM_UM["n"] / edge)


def test_n_join_holds_dns_contacts_and_wiring(slot, budget, negative):
    edge = pad_sizing.pad().dn.tap_facing_edge_um
    expected = (negative.on_ohms + sum(negative.tap_side.values())
                + sum(negative.vss_wiring.values())) * edge
    assert slot_budget.diode_series_ohm_um(budget, slot=slot)["n"] == pytest.approx(expected)


def test_n_join_scales_the_on_resistance_alone(slot, budget, negative):
    once = slot_budget.diode_series_ohm_um(budget, slot=slot)["n"]
    twice = slot_budget.diode_series_ohm_um(budget, 2.0, slot)["n"]
    edge = pad_sizing.pad().dn.tap_facing_edge_um
    assert twice - once == pytest.approx(negative.on_ohms * edge)


def test_bench_joins_an_n_diodes_well_through_dns_wiring(negative):
    text, notes = hbm.prepared(".subckt cell PAD CORE VDD VSS\n"
                               "X0 VSS__label2xt9 PAD sky130_fd_pr__diode_pw2nd_05v5 area=12 perim=14\n"
                               ".ends cell\n")
    join = slot_budget.diode_series_ohm_um()["n"] / 8
    assert f"Rhbm_X0 VSS__label2xt9 VSS {join:.6g}" in text.splitlines()
    # the wiring is most of the join, so a bench without it reads well under
    edge = pad_sizing.pad().dn.tap_facing_edge_um
    assert sum(negative.vss_wiring.values()) * edge > 0.5 * slot_budget.diode_series_ohm_um()["n"]
    assert notes["ohm_um"]["n"] == f"{slot_budget.diode_series_ohm_um()['n']:.4g}"


def test_report_prints_the_negative_figures(negative):
    report = slot_budget.report()
    assert f"negative_zap_pad_under_vss_v = {negative.pad_under_vss_v:.3f}\n" in report
    assert f"negative_zap_pad_under_vdd_v = {negative.pad_under_vdd_v:.3f}\n" in report
    assert f"negative_zap_ohms[{STRAP}] = {negative.vss_wiring[STRAP]:.4f}\n" in report


@pytest.mark.parametrize("field", ["junction_v", "clamp_v"])
def test_report_refuses_a_figure_that_is_not_finite(negative, field):
    with pytest.raises(clamp_sizing.SizingError, match="not finite"):
        slot_budget.negative_report(dataclasses.replace(negative, **{field: math.nan}))


def test_report_refuses_an_item_that_is_not_finite(negative):
    wiring = dict(negative.vss_wiring, **{STRAP: math.inf})
    with pytest.raises(clamp_sizing.SizingError, match="not finite"):
        slot_budget.negative_report(dataclasses.replace(negative, vss_wiring=wiring))


# Dn's junction against a single kit diode
@pytest.mark.parametrize("temp_c", [-40.0, 30.0, 85.0])
def test_dn_junction_matches_a_single_diode_run(temp_c):
    dn = pad_sizing.pad().dn
    hand = pad_sizing.junction_v(clamp_sizing.HBM_PEAK_A, dn.area_um2, dn.perimeter_um, temp_c,
                                 pad_sizing.PW2ND)
    simulated = probes.junction_probe(clamp_sizing.HBM_PEAK_A, dn.area_um2, dn.perimeter_um, temp_c,
                                      "n")
    assert hand == pytest.approx(simulated, abs=0.005)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_dp2_junction_matches_a_single_diode_run_at_riso_current(temp_c):
    # Dp2's area part counts at a few mA, where the edge part no longer dominates
    dp2 = pad_sizing.pad().dp2
    current = 0.0072
    hand = pad_sizing.junction_v(current, dp2.area_um2, dp2.perimeter_um, temp_c)
    simulated = probes.junction_probe(current, dp2.area_um2, dp2.perimeter_um, temp_c)
    assert hand == pytest.approx(simulated, abs=0.005)


def test_dn_junction_check_catches_the_p_card():
    dn = pad_sizing.pad().dn
    hand = pad_sizing.junction_v(clamp_sizing.HBM_PEAK_A, dn.area_um2, dn.perimeter_um, 85.0)
    simulated = probes.junction_probe(clamp_sizing.HBM_PEAK_A, dn.area_um2, dn.perimeter_um, 85.0,
                                      "n")
    assert abs(hand - simulated) > 0.005


def test_negative_budget_takes_dns_junction_at_its_temperature(slot, budget, negative):
    dn = pad_sizing.pad().dn
    assert negative.junction_v == pytest.approx(pad_sizing.junction_v(
        budget.current_a, dn.area_um2, dn.perimeter_um, slot_budget.ZAP_CORNER[1], pad_sizing.PW2ND))
    cold = slot_budget.negative_budget(slot, budget, temp_c=-40.0)
    assert cold.junction_v > negative.junction_v


# Dn's wiring to VSS against Magic's rc network
def test_vss_wiring_matches_the_rc_network(negative, tap_side):
    probes.agree(metal_ohms(negative.vss_wiring), tap_side.metal_ohms, WIRING_TOLERANCE)


def test_vss_wiring_check_catches_a_narrowed_strap(slot, negative, vss_net):
    network, count = narrowed(vss_net, strap_rect(slot))
    assert count > 0
    wider = probes.tap_side(slot, network, "dn")
    assert wider.metal_ohms > 1.2 * probes.tap_side(slot, vss_net, "dn").metal_ohms
    with pytest.raises(probes.SimulationError):
        probes.agree(metal_ohms(negative.vss_wiring), wider.metal_ohms, WIRING_TOLERANCE)


@pytest.mark.parametrize("name", [STRAP, "met1 and met2 channel", "met3 VSS rail to the channel"])
def test_vss_wiring_check_catches_a_doubled_term(negative, tap_side, name):
    wiring = dict(negative.vss_wiring, **{name: 2 * negative.vss_wiring[name]})
    with pytest.raises(probes.SimulationError):
        probes.agree(metal_ohms(wiring), tap_side.metal_ohms, WIRING_TOLERANCE)


def test_vss_wiring_check_catches_the_strap_left_out(negative, tap_side):
    wiring = {name: ohms for name, ohms in negative.vss_wiring.items() if name != STRAP}
    with pytest.raises(probes.SimulationError):
        probes.agree(metal_ohms(wiring), tap_side.metal_ohms, WIRING_TOLERANCE)


def test_dn_tap_fingers_match_the_rc_network(negative, tap_side):
    probes.agree(finger_ohms(negative), tap_side.finger_ohms, TOLERANCE)


@pytest.mark.parametrize("licon_count", [1, 4])
def test_dn_tap_finger_check_catches_a_wrong_licon_count(negative, tap_side, licon_count):
    with pytest.raises(probes.SimulationError):
        probes.agree(finger_ohms(negative, licon_count), tap_side.finger_ohms, TOLERANCE)


def test_dn_tap_side_runs_on_every_finger(slot, tap_side):
    assert tap_side.fingers == len(slot.pad.diodes["dn"].tap_rects)


# Dn's PAD side against Magic's rc network
def test_dn_pad_side_matches_the_rc_network(negative, cathode_side):
    probes.agree(sum(negative.pad_side.values()), cathode_side.ohms, TOLERANCE)


@pytest.mark.parametrize("factor", [0.0, 2.0])
def test_dn_pad_side_check_catches_a_wrong_ladder(negative, cathode_side, factor):
    items = dict(negative.pad_side, **{LADDER: factor * negative.pad_side[LADDER]})
    with pytest.raises(probes.SimulationError):
        probes.agree(sum(items.values()), cathode_side.ohms, TOLERANCE)


def test_dn_pad_side_check_catches_dps_pad_side(budget, cathode_side):
    with pytest.raises(probes.SimulationError):
        probes.agree(sum(budget.pad_side.values()), cathode_side.ohms, TOLERANCE)


def test_dn_strips_hold_the_most_of_the_pad_side(cathode_side):
    assert 0.8 * cathode_side.ohms < cathode_side.strip_ohms < cathode_side.ohms
    assert cathode_side.strips == 6


@pytest.mark.parametrize("item, layer, cut, rects", [
    ("licon on the cathodes", "licon", tech.NDIODE_CONTACT, "strip_rects"),
    ("mcon on the strips", "mcon", tech.MCON, "strip_rects"),
])
def test_dn_pad_side_contacts_match_the_gds(slot, negative, item, layer, cut, rects):
    offset = slot_budget.slot_offset(slot, slot.pad.layout.name)
    placed = [rect.moved(0, offset) for rect in getattr(slot.pad.diodes["dn"], rects)]
    cuts = probes.gds_cuts(probes.SLOT_GDS, layer, placed)
    assert negative.pad_side[item] == pytest.approx(tech.CUT_OHMS[cut] / cuts, rel=1e-9)


@pytest.mark.parametrize("item, layer, cut", [
    (TAP_LICON, "licon", tech.PTAP_CONTACT),
    ("mcon on the tap fingers", "mcon", tech.MCON),
])
def test_dn_tap_contacts_match_the_gds(slot, negative, item, layer, cut):
    offset = slot_budget.slot_offset(slot, slot.pad.layout.name)
    taps = [tap.moved(0, offset) for tap in slot.pad.diodes["dn"].tap_rects]
    cuts = probes.gds_cuts(probes.SLOT_GDS, layer, taps)
    assert negative.tap_side[item] == pytest.approx(tech.CUT_OHMS[cut] / cuts, rel=1e-9)


# the li ladder on hand-drawn strips
def strip_with(width_nm, length_nm=10000):
    layout = Layout("strip")
    strip = layout.paint(tech.NDIODE, Rect(0, 0, width_nm, length_nm))
    area = Rect(40, 60, width_nm - 40, length_nm - 60)
    layout.paint(tech.NDIODE_CONTACT, area)
    layout.paint(tech.MCON, area)
    return layout, strip


def test_ladder_of_several_mcon_columns_is_the_lumped_mcons():
    layout, strip = strip_with(1270)
    columns = tech.cut_count(1190, tech.MCON)
    rows = tech.cut_count(9880, tech.MCON)
    assert columns > 1
    assert slot_budget.mcon_ladder_ohms(layout, strip) == pytest.approx(
        tech.CUT_OHMS[tech.MCON] / (columns * rows))


def test_ladder_of_one_column_is_over_its_lumped_mcons():
    layout, strip = strip_with(590)
    ladder = slot_budget.mcon_ladder_ohms(layout, strip)
    rows = tech.cut_count(9880, tech.MCON)
    assert ladder > 5 * tech.CUT_OHMS[tech.MCON] / rows
    # the ladder seen from the middle cannot beat that cut and its two neighbours
    assert ladder < tech.CUT_OHMS[tech.MCON]


@pytest.mark.parametrize("length_nm", [10000, 9640])
def test_ladder_with_and_without_a_cut_at_the_middle(length_nm):
    layout, strip = strip_with(590, length_nm)
    rows = tech.cut_count(length_nm - 120, tech.MCON)
    assert rows % 2 == (1 if length_nm == 10000 else 0)
    ladder = slot_budget.mcon_ladder_ohms(layout, strip)
    assert tech.CUT_OHMS[tech.MCON] / rows < ladder < tech.CUT_OHMS[tech.MCON]


@pytest.mark.parametrize("order", [1, -1])
def test_tap_bus_runs_to_the_farthest_finger_in_either_order(order):
    fingers = [Rect(0, 0, 100, 10), Rect(900, 0, 1000, 10)][::order]
    assert slot_budget.farthest_nm(200, fingers) == 750


def test_tap_bus_without_fingers_fails():
    with pytest.raises(clamp_sizing.SizingError, match="no tap finger"):
        slot_budget.farthest_nm(200, [])


def test_ladder_of_a_strip_without_a_contact_fails():
    layout = Layout("strip")
    strip = layout.paint(tech.NDIODE, Rect(0, 0, 590, 10000))
    with pytest.raises(clamp_sizing.SizingError, match="no diode contact"):
        slot_budget.mcon_ladder_ohms(layout, strip)


def test_ladder_of_a_strip_with_two_contact_areas_fails():
    layout, strip = strip_with(590)
    layout.paint(tech.NDIODE_CONTACT, Rect(40, 60, 550, 200))
    with pytest.raises(clamp_sizing.SizingError, match="2 contact areas"):
        slot_budget.mcon_ladder_ohms(layout, strip)


# missing and garbled inputs of the probes
def test_unknown_primary_fails(slot):
    with pytest.raises(probes.SimulationError, match="no primary diode"):
        probes.primary_net(slot, "nokit", "VSS")


def test_primary_on_a_net_without_its_terminal_fails(slot):
    with pytest.raises(probes.SimulationError, match="no terminal on VDD"):
        probes.primary_net(slot, "dn", "VDD")


def test_dn_probes_without_the_rc_extraction_fail(slot, tmp_path):
    with pytest.raises(FileNotFoundError, match="no rc extraction"):
        probes.tap_side_probe(slot, rc_folder=tmp_path, diode="dn")
    with pytest.raises(FileNotFoundError, match="no rc extraction"):
        probes.cathode_side_probe(slot, rc_folder=tmp_path)


def test_cathode_with_two_resistors_fails():
    network = probes.RcNet("PAD", [("PAD__a1", "PAD", 1.0), ("PAD__a1", "PAD__a2", 2.0)],
                           {"PAD": (0, 0), "PAD__a1": (1, 1), "PAD__a2": (2, 2)}, 1.0,
                           ["PAD__a1"])
    with pytest.raises(probes.SimulationError, match="has 2 resistors"):
        probes.cathode_side(network)


def test_tap_bus_without_its_join_to_the_ring_fails(slot):
    cell = Layout("bare")
    with pytest.raises(clamp_sizing.SizingError, match="0 met1 joins"):
        slot_budget.tap_comb(cell, slot.pad.diodes["dn"])


# the negative zaps' budgets against one bench point each, ss at 85 C, 2 ns rise
@pytest.fixture(scope="module")
def negative_zaps(zap_runs):
    return {bench: zap_runs[f"{bench}_ss_hot"][0] for bench in ("hbm_ns", "hbm_nd")}


@pytest.fixture(scope="module")
def at_bench(slot):
    return slot_budget.negative_budget(slot, slot_budget.bench_budget(slot, "ss", 85.0, "high"))


def injected_v(negative):
    """What the bench's joins of Dn's wells to VSS drop at the zap's peak, V.

    The HBM benches join each of Dn's wells to VSS through the budget's own
    on-resistance, tap contacts and wiring, so that part is taken out of
    both figures, as for hbm_pd.
    """
    ohm_um = slot_budget.diode_series_ohm_um()["n"]
    return negative.current_a * ohm_um / pad_sizing.pad().dn.tap_facing_edge_um


def test_injected_part_is_dns_joins_at_the_zap_current(at_bench):
    assert injected_v(at_bench) == pytest.approx(
        at_bench.current_a * (at_bench.on_ohms + sum(at_bench.tap_side.values())
                              + sum(at_bench.vss_wiring.values())), rel=1e-3)


def test_pad_below_vss_budget_matches_its_bench(at_bench, negative_zaps):
    probes.budget_covers(at_bench.pad_under_vss_v - injected_v(at_bench),
                         negative_zaps["hbm_ns"]["pad_peak_v"] - injected_v(at_bench))


def test_pad_below_vss_check_catches_a_doubled_junction(at_bench, negative_zaps):
    # +13.7 % on the whole figures, inside their 25 % cap
    doubled = dataclasses.replace(at_bench, junction_v=2 * at_bench.junction_v)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(doubled.pad_under_vss_v - injected_v(at_bench),
                             negative_zaps["hbm_ns"]["pad_peak_v"] - injected_v(at_bench))


def test_pad_below_vss_check_catches_the_pad_side_left_out(at_bench, negative_zaps):
    bare = dataclasses.replace(at_bench, pad_side={})
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(bare.pad_under_vss_v - injected_v(at_bench),
                             negative_zaps["hbm_ns"]["pad_peak_v"] - injected_v(at_bench))


def test_pad_below_vss_check_catches_the_cathode_licons_left_out(at_bench, negative_zaps):
    # 16 % under the bench, inside a two-sided 20 %
    pad_side = {name: ohms for name, ohms in at_bench.pad_side.items()
                if name != "licon on the cathodes"}
    without = dataclasses.replace(at_bench, pad_side=pad_side)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(without.pad_under_vss_v - injected_v(at_bench),
                             negative_zaps["hbm_ns"]["pad_peak_v"] - injected_v(at_bench))


def test_pad_below_vdd_budget_matches_its_bench(at_bench, negative_zaps):
    probes.budget_covers(at_bench.pad_under_vdd_v - injected_v(at_bench),
                         negative_zaps["hbm_nd"]["pad_peak_v"] - injected_v(at_bench))


def test_pad_below_vdd_check_catches_a_halved_clamp(at_bench, negative_zaps):
    halved = dataclasses.replace(at_bench, clamp_v=at_bench.clamp_v / 2)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(halved.pad_under_vdd_v - injected_v(at_bench),
                             negative_zaps["hbm_nd"]["pad_peak_v"] - injected_v(at_bench))


def test_pad_below_vdd_check_catches_the_clamp_left_out(at_bench, negative_zaps):
    # the zap against VSS's budget read as the zap against VDD's
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(at_bench.pad_under_vss_v - injected_v(at_bench),
                             negative_zaps["hbm_nd"]["pad_peak_v"] - injected_v(at_bench))


def test_rail_under_the_zap_against_vdd_matches_its_bench(at_bench, negative_zaps):
    probes.budget_covers(at_bench.rail_v, negative_zaps["hbm_nd"]["rail_peak_v"])


def test_rail_check_under_the_zap_against_vdd_catches_a_halved_clamp(at_bench, negative_zaps):
    halved = dataclasses.replace(at_bench, clamp_v=at_bench.clamp_v / 2)
    with pytest.raises(probes.SimulationError):
        probes.budget_covers(halved.rail_v, negative_zaps["hbm_nd"]["rail_peak_v"])
