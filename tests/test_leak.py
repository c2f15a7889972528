import math
from pathlib import Path

import pytest

from gasketpad import benches, clamp_sizing, hbm, leak, ngspice, pad_sizing, probes, zap_reduction

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "leak_good.txt"
# the supply of the run in leak_good.txt (ff_hot at 85 C)
GOOD_VDD = 1.98
FF_HOT = {"process": "ff", "vdd": 1.98, "res": "low", "cap": "low"}
CURRENTS = tuple(f"{node}_a_{name}" for node in ("pad", "vdd") for name, _ in leak.BIASES)


@pytest.fixture(scope="module")
def diodes():
    return leak.slot_diodes()


@pytest.fixture(scope="module")
def cards():
    return leak.kit_cards()


@pytest.fixture(scope="module")
def hot_bench(tmp_path_factory):
    return probes.leak_bench(tmp_path_factory.mktemp("leak_hot"), temp_c=85.0, **FF_HOT)


@pytest.fixture(scope="module")
def cold_bench(tmp_path_factory):
    return probes.leak_bench(tmp_path_factory.mktemp("leak_cold"), temp_c=-40.0, **FF_HOT)


@pytest.fixture(scope="module")
def hot_clamp_a():
    return clamp_sizing.clamp().fingers * leak.finger_off_a("ff", 85.0, FF_HOT["vdd"])


@pytest.fixture(scope="module")
def cold_clamp_a():
    return clamp_sizing.clamp().fingers * leak.finger_off_a("ff", -40.0, FF_HOT["vdd"])


def hand_at(diodes, cards, temp_c, clamp_a):
    figures, _ = leak.hand_currents(diodes, cards, temp_c, FF_HOT["vdd"], clamp_a)
    return figures


# the bench's log and its refusals
def test_good_log_gives_each_current_and_the_largest():
    figures = leak.figures(GOOD.read_text(), GOOD_VDD)
    assert figures["pad_a_vss"] == pytest.approx(-1.91130e-10, rel=1e-9)
    assert figures["pad_a_vdd"] == pytest.approx(8.490530e-11, rel=1e-9)
    assert figures["pad_a"] == pytest.approx(1.91130e-10, rel=1e-9)
    assert figures["pad_ua"] == pytest.approx(1.91130e-4, rel=1e-9)
    assert figures["vdd_a"] == pytest.approx(9.547571e-08, rel=1e-9)
    assert figures["vdd_ua"] == pytest.approx(9.547571e-02, rel=1e-9)


@pytest.mark.parametrize("case, words", [
    ("leak_singular.txt", "did not converge: Warning: singular matrix"),
    ("leak_fallback.txt", "did not converge"),
    ("leak_fallback_only.txt", "did not converge: Note: Transient op started"),
    ("leak_missing_op.txt", "operating points for"),
    ("leak_order.txt", "operating points for"),
    ("leak_no_plot.txt", "share or reuse"),
    ("leak_missing.txt", "expected one pad_a_half line, found 0"),
    ("leak_nan.txt", "unparsed figure line"),
    ("leak_garbled.txt", "unparsed figure line"),
    ("leak_aborted.txt", "aborted"),
    ("leak_bias.txt", "PAD sits at 0 V at the half bias"),
])
def test_unconverged_or_garbled_log_is_refused(case, words):
    with pytest.raises(ngspice.SimulationError, match=words):
        leak.figures((CASES / case).read_text(), GOOD_VDD)


def test_empty_log_is_refused():
    with pytest.raises(ngspice.SimulationError, match="operating points for"):
        leak.figures("", GOOD_VDD)


@pytest.mark.parametrize("vdd", [0.0, -1.8, math.nan, math.inf])
def test_supply_that_holds_no_biases_is_refused(vdd):
    with pytest.raises(ngspice.SimulationError, match="holds no biases"):
        leak.biases(vdd)


def test_bench_on_a_cell_with_no_operating_point_prints_no_figure(tmp_path, monkeypatch, capsys):
    header = probes.corner_header(tmp_path, "tt", 27.0)
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", CASES / "leak_no_dc.spice"),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(benches, "prepared", lambda folder, netlist_path, reduction: (
        (CASES / "leak_no_dc.spice").resolve(), "leak_no_dc"))
    assert benches.main(["benches", "leak"]) == 1
    printed = capsys.readouterr()
    assert "did not converge" in printed.err
    assert "pad_ua" not in printed.out and "vdd_ua" not in printed.out


# the largest magnitude, whatever its sign
@pytest.mark.parametrize("values, largest", [
    ((-3e-10, 1e-10, 2e-10), -3e-10),
    ((1e-10, 2e-10, -3e-10), -3e-10),
    ((3e-10, -1e-10, -2e-10), 3e-10),
    ((-2e-10, -1e-10, 3e-10), 3e-10),
])
def test_largest_magnitude_takes_either_sign_in_either_order(values, largest):
    assert leak.largest_magnitude(values) == largest


@pytest.mark.parametrize("values", [(), (1e-10, math.nan), (math.inf, 1e-10)])
def test_largest_magnitude_of_no_or_non_finite_currents_fails(values):
    with pytest.raises(ngspice.SimulationError):
        leak.largest_magnitude(values)


def hand_built_log(currents):
    """A log of the leak deck's form at 1.8 V holding the given signed currents."""
    lines = ["simulator mode ngbehavior hsa"]
    for index, (name, bias) in enumerate(leak.biases(1.8), start=1):
        lines += [f"leak_op {name} op{index}", f"pad_v_{name} = {bias:e}",
                  f"pad_a_{name} = {currents[f'pad_a_{name}']:e}",
                  f"vdd_a_{name} = {currents[f'vdd_a_{name}']:e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("pad, supply", [
    ((-5e-10, 1e-10, 2e-10), (1e-9, -4e-9, 2e-9)),
    ((2e-10, 1e-10, -5e-10), (2e-9, -4e-9, 1e-9)),
    ((5e-10, -1e-10, -2e-10), (-1e-9, 4e-9, -2e-9)),
    ((-2e-10, -1e-10, 5e-10), (-2e-9, 4e-9, -1e-9)),
])
def test_figures_are_the_largest_magnitudes_of_a_hand_built_log(pad, supply):
    names = [name for name, _ in leak.BIASES]
    currents = {**{f"pad_a_{name}": value for name, value in zip(names, pad)},
                **{f"vdd_a_{name}": value for name, value in zip(names, supply)}}
    figures = leak.figures(hand_built_log(currents), 1.8)
    assert figures["pad_a"] == pytest.approx(5e-10)
    assert figures["pad_ua"] == pytest.approx(5e-4)
    assert figures["vdd_a"] == pytest.approx(4e-9)
    assert figures["vdd_ua"] == pytest.approx(4e-3)


# the kit's cards
def test_kit_cards_are_the_sizing_junctions(cards):
    assert cards["p"] == pad_sizing.PD2NW
    assert cards["n"] == pad_sizing.PW2ND


CARD = """* cards
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c mult=1
+ area=1 perim=1
D1 a c ndiode area = {area} pj = {perim}
.model ndiode d
+ level = 3
* a comment between continuation lines
+ js = 2.75e-015 jsw = 6e-016
+ n = 1.2928 eg = 1.05
+ xti = 2 tref = 30
.ends sky130_fd_pr__diode_pw2nd_05v5
"""


def test_card_with_comments_between_its_lines_is_read(tmp_path):
    path = tmp_path / "cards.spice"
    path.write_text(CARD)
    assert leak.kit_junction("n", path) == pad_sizing.PW2ND


@pytest.mark.parametrize("edit, words", [
    (("js = 2.75e-015", "js = {2.75e-015*sw_js}"), "gives js as"),
    (("+ xti = 2 tref = 30", "+ tref = 30"), "gives xti as None"),
    (("sky130_fd_pr__diode_pw2nd_05v5 a c", "sky130_fd_pr__diode_nokit a c"), "holds no diode card"),
    (("+ xti = 2", "+ ns = 1.1 xti = 2"), "emission coefficient"),
])
def test_garbled_card_fails(tmp_path, edit, words):
    path = tmp_path / "cards.spice"
    path.write_text(CARD.replace(*edit))
    with pytest.raises(leak.LeakError, match=words):
        leak.kit_junction("n", path)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(leak.LeakError, match="no kit diode models"):
        leak.kit_junction("p", tmp_path / "nokit.spice")


def test_reverse_current_is_nothing_at_no_bias_and_saturates(cards):
    assert sum(leak.reverse_a(cards["n"], 5.9, 21.18, 85.0, 0.0)) == 0.0
    saturation = sum(pad_sizing.saturation_parts(5.9, 21.18, 85.0, cards["n"]))
    assert sum(leak.reverse_a(cards["n"], 5.9, 21.18, 85.0, 0.81)) == pytest.approx(saturation,
                                                                                   rel=1e-9)


def test_a_forward_biased_diode_is_refused(cards):
    diode = {"name": "DP_0", "kind": "p", "anode": "VDD", "cathode": "PAD", "area_um2": 1.0,
             "perimeter_um": 4.0}
    with pytest.raises(leak.LeakError, match="forward-biased"):
        leak.hand_currents([diode], cards, 27.0, 1.8, 0.0)


@pytest.mark.parametrize("clamp_a", [math.nan, math.inf])
def test_a_non_finite_clamp_current_is_refused(cards, diodes, clamp_a):
    with pytest.raises(leak.LeakError):
        leak.hand_currents(diodes, cards, 27.0, 1.8, clamp_a)


def test_finger_diffusion_is_the_extracted_share():
    text = probes.extracted_file(probes.EXTRACTED_SLOT).read_text()
    area_um2, perimeter_um = leak.finger_diffusion()
    assert f"ad={area_um2:g} pd={perimeter_um:g} as={area_um2:g} ps={perimeter_um:g}" in text


def test_leak_rows_hold_at_three_temperatures():
    assert leak.leak_temps() == [-40.0, 27.0, 85.0]


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "pad_cap"\nfigure = "padcap.pad_cap_ff"\n', "no leak row"),
    ('[[spec]]\nname = "leak_pad"\nfigure = "leak.pad_ua"\n', "names no temperatures"),
])
def test_limits_without_leak_temperatures_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(leak.LeakError, match=words):
        leak.leak_temps(path)


# the agreement check
@pytest.mark.parametrize("found, inside", [(1.0999, True), (1.1001, False), (0.9001, True),
                                          (0.8999, False), (-1.0, False)])
def test_agreement_just_either_side_of_the_tolerance(found, inside):
    changes = leak.deviations({"pad_a_vss": 1.0, "vdd_a_vss": 1.0},
                              {"pad_a_vss": found, "vdd_a_vss": 1.0})
    assert leak.agree(changes, 0.10) is inside


@pytest.mark.parametrize("first, second", [(1.2, 1.0), (1.0, 1.2)])
def test_the_worse_current_decides_in_either_order(first, second):
    changes = leak.deviations({"pad_a_vss": 1.0, "vdd_a_vss": 1.0},
                              {"pad_a_vss": first, "vdd_a_vss": second})
    assert not leak.agree(changes, 0.10)


@pytest.mark.parametrize("hand, bench", [
    ({"pad_a_vss": 1.0}, {}),
    ({"pad_a_vss": 0.0}, {"pad_a_vss": 1.0}),
    ({"pad_a_vss": 1.0}, {"pad_a_vss": math.nan}),
    ({}, {"pad_a_vss": 1.0}),
])
def test_agreement_without_a_comparable_current_fails(hand, bench):
    with pytest.raises(leak.LeakError):
        leak.deviations(hand, bench)


# the hand figure against the bench
def test_hand_figure_matches_the_bench_at_ff_and_85_c(hot_bench, diodes, cards, hot_clamp_a):
    hand = hand_at(diodes, cards, 85.0, hot_clamp_a)
    changes = leak.deviations(hand, hot_bench)
    assert set(changes) == set(CURRENTS)
    assert leak.agree(changes), changes
    # PAD's current leaves through Dp at VSS and enters through Dn at VDD
    assert hot_bench["pad_a_vss"] < 0 < hot_bench["pad_a_vdd"]


def test_hand_figure_without_dn_is_caught(hot_bench, diodes, cards, hot_clamp_a):
    without = [diode for diode in diodes if not diode["name"].startswith("DN_")]
    assert len(without) == len(diodes) - 6
    assert not leak.agree(leak.deviations(hand_at(without, cards, 85.0, hot_clamp_a), hot_bench))


def test_hand_figure_with_dn_area_doubled_is_caught(hot_bench, diodes, cards, hot_clamp_a):
    doubled = [{**diode, "area_um2": 2 * diode["area_um2"]} if diode["name"].startswith("DN_")
               else diode for diode in diodes]
    assert not leak.agree(leak.deviations(hand_at(doubled, cards, 85.0, hot_clamp_a), hot_bench))


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "Dp's area part is 0.2 % of its reverse current at 85 C and its edge carries the rest, so "
    "with Dp's area doubled PAD's current moves by 0.4 % at most and the comparison passes"))
def test_hand_figure_with_dp_area_doubled_is_caught(hot_bench, diodes, cards, hot_clamp_a):
    doubled = [{**diode, "area_um2": 2 * diode["area_um2"]} if diode["name"].startswith("DP_")
               else diode for diode in diodes]
    assert not leak.agree(leak.deviations(hand_at(doubled, cards, 85.0, hot_clamp_a), hot_bench))


def test_hand_figure_with_dp_edge_doubled_is_caught(hot_bench, diodes, cards, hot_clamp_a):
    doubled = [{**diode, "perimeter_um": 2 * diode["perimeter_um"]}
               if diode["name"].startswith("DP_") else diode for diode in diodes]
    assert not leak.agree(leak.deviations(hand_at(doubled, cards, 85.0, hot_clamp_a), hot_bench))


def test_hand_figure_with_pad_biases_swapped_is_caught(hot_bench, diodes, cards, hot_clamp_a):
    hand = hand_at(diodes, cards, 85.0, hot_clamp_a)
    swapped = {**hand, "pad_a_vss": hand["pad_a_vdd"], "pad_a_vdd": hand["pad_a_vss"]}
    assert not leak.agree(leak.deviations(swapped, hot_bench))


def test_hand_figure_with_one_clamp_finger_is_caught(hot_bench, diodes, cards, hot_clamp_a):
    one = hot_clamp_a / clamp_sizing.clamp().fingers
    assert not leak.agree(leak.deviations(hand_at(diodes, cards, 85.0, one), hot_bench))


def test_cold_hand_figure_matches_the_bench_where_it_leaks_most(cold_bench, diodes, cards,
                                                              cold_clamp_a):
    # At -40 C the junctions give attoamps and the bench reads ngspice's
    # gmin across each junction, which the hand figure carries too.
    figures, parts = leak.hand_currents(diodes, cards, -40.0, FF_HOT["vdd"], cold_clamp_a)
    for node in ("pad", "vdd"):
        name = max((f"{node}_a_{bias}" for bias, _ in leak.BIASES),
                   key=lambda key: abs(cold_bench[key]))
        assert leak.agree(leak.deviations({name: figures[name]}, cold_bench)), name
    junction = max(abs(part["junction_pad"]) for part in parts.values())
    shunt = max(abs(part["gmin_pad"]) for part in parts.values())
    assert junction < 1e-6 * shunt


def test_leak_copy_is_within_a_tenth_of_a_percent_of_the_unreduced_netlist(hot_bench, tmp_path):
    whole = probes.leak_bench(tmp_path, temp_c=85.0, reduction=zap_reduction.WHOLE, **FF_HOT)
    changes = zap_reduction.deviation(whole, hot_bench, zap_reduction.LEAK_FIGURES)
    assert zap_reduction.within(changes, zap_reduction.LEAK_TOLERANCE), changes


def test_leak_reduction_is_checked_where_the_rows_leak_most():
    assert zap_reduction.LEAK_CORNER == {"temp_c": 85.0, **FF_HOT}
    assert set(zap_reduction.LEAK_FIGURES) == set(CURRENTS)
    assert hbm.BENCH_REDUCTION.lumped
