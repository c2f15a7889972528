import math
import re

import pytest

from gasketpad import ngspice, rewrite, tech, zap_reduction
from gasketpad.rewrite import BenchError

from conftest import ZAP_RUNS

FET = rewrite.CLAMP_FET
SIZE = "ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.18"
END = "ad=1.015 pd=7.29 as=2.03 ps=14.58 w=7 l=0.18"
MIRRORED = {"ad=1.015 pd=7.29 as=2.03 ps=14.58": "ad=2.03 pd=14.58 as=1.015 ps=7.29"}


def dc_volts(text, source, current_a, ground):
    """Node voltages of a resistor network with a current forced into one node, by Gaussian elimination."""
    conductance = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:1] and tokens[0][0] in "Rr":
            first, second, value = rewrite.resistor(tokens)
            for one, other in ((first, second), (second, first)):
                conductance.setdefault(one, {}).setdefault(other, 0.0)
                conductance[one][other] += value
    nodes = sorted(node for node in conductance if node != ground)
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for node in nodes:
        row = matrix[index[node]]
        for other, value in conductance[node].items():
            row[index[node]] += value
            if other != ground:
                row[index[other]] -= value
    matrix[index[source]][size] = current_a
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column]:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [value - factor * top for value, top in zip(matrix[row], matrix[column])]
    return {node: matrix[index[node]][size] / matrix[index[node]][index[node]] for node in nodes}


# the conductance rule
def test_resistor_just_under_the_benchs_ratio_is_dropped():
    # 1/1001 Ohm is under 1e-3 of the 1.000999 S at both nodes
    text, dropped, _ = rewrite.reduced("R1 a b 1\nR2 a c 1\nR3 b c 1001\n")
    assert dropped == 1
    assert "R3" not in text


def test_resistor_just_over_the_benchs_ratio_is_kept():
    text, dropped, _ = rewrite.reduced("R1 a b 1\nR2 a c 1\nR3 b c 998\n")
    assert dropped == 0
    assert "R3 b c 998" in text


NETWORK = """.subckt mesh a d
R1 a b 1
R2 b c 1
R3 c d 1
R4 a c 2000
R5 b d 5k
.ends mesh
"""


def test_reduced_network_matches_the_dc_solve_of_the_whole():
    text, dropped, total = rewrite.reduced(NETWORK)
    assert (dropped, total) == (2, 5)
    whole = dc_volts(NETWORK, "a", 1.0, "d")
    kept = dc_volts(text, "a", 1.0, "d")
    # the dropped 2 kOhm and 5 kOhm beside 1 Ohm steps move a by about 0.09 %
    assert kept["a"] == pytest.approx(3.0)
    assert not whole["a"] == pytest.approx(3.0, rel=5e-4)
    for node in ("a", "b", "c"):
        assert kept[node] == pytest.approx(whole[node], rel=1e-3)


def test_dc_solve_of_the_network_is_its_series_and_parallel_sum():
    # a to c: 2 Ohm beside 2 kOhm; b to d: 2 Ohm beside 5 kOhm, solved apart
    volts = dc_volts("R1 a b 1\nR2 b c 1\nR3 c d 1\n", "a", 1.0, "d")
    assert volts == pytest.approx({"a": 3.0, "b": 2.0, "c": 1.0})


BRIDGED = """.subckt two a d
R1 a b 1
R2 a b 1
R3 c d 1
R4 c d 1
{bridges}
.ends two
"""


def test_a_weak_bridge_between_two_meshes_stays():
    text, dropped, _ = rewrite.reduced(BRIDGED.format(bridges="R9 b c 100k"))
    assert dropped == 0
    assert "R9 b c 100k" in text


@pytest.mark.parametrize("bridges", ["R8 b c 100k\nR9 a d 300k", "R8 a d 300k\nR9 b c 100k"])
def test_the_strongest_of_two_weak_bridges_stays_in_either_order(bridges):
    text, dropped, _ = rewrite.reduced(BRIDGED.format(bridges=bridges))
    assert dropped == 1
    assert " b c 100k" in text and " a d 300k" not in text


def test_bridges_are_kept_within_each_subcircuit():
    case = BRIDGED.format(bridges="R9 b c 100k") + ".subckt other b c\nR1 b c 1\n.ends other\n"
    _, dropped, _ = rewrite.reduced(case)
    assert dropped == 0


@pytest.mark.parametrize("line", ["R2 a b 1x", "R2 a b", "R2 a b -5", "R2 a b nan"])
def test_reduction_of_a_garbled_resistor_fails(line):
    with pytest.raises(BenchError):
        rewrite.reduced(f"R1 a b 1\n{line}\n")


# lumping the clamp's rows
def row(sizes=(END, SIZE, SIZE, END), gate="G"):
    """One row of fingers, every other one written mirrored as Magic does.

    Finger k spans strips k and k + 1, the even strips sources. As in
    Magic's network of the slot's clamp, a strip that two fingers share has
    a terminal of each, 5.5 Ohm apart, and each terminal is 25 or 27 Ohm
    from its rail.
    """
    lines = [".subckt row D G S B"]
    count = len(sizes)
    for finger, size in enumerate(sizes):
        left, right = finger, finger + 1
        drain, source = (right, left) if right % 2 else (left, right)
        sides = [f"D__x{drain}f{finger}", f"S__x{source}f{finger}"]
        if finger % 2:
            sides = sides[::-1]
            for plain, mirrored in MIRRORED.items():
                size = size.replace(plain, mirrored)
        lines.append(f"X{finger} {sides[0]} {gate}__g{finger} {sides[1]} B__b{finger // 2} "
                     f"{FET} {size}")
    for strip in range(count + 1):
        net = "S" if strip % 2 == 0 else "D"
        ends = [f"{net}__x{strip}f{finger}" for finger in (strip - 1, strip) if 0 <= finger < count]
        if len(ends) == 2:
            lines.append(f"Rs{strip} {ends[0]} {ends[1]} 5.5")
        for end, node in enumerate(ends):
            lines.append(f"Rc{strip}{'ab'[end]} {node} {net} {25 + 2 * end}")
    for finger in range(count):
        lines.append(f"Rg{finger} {gate}__g{finger} {gate} 100")
    for bulk in range((count + 1) // 2):
        lines.append(f"Rb{bulk} B__b{bulk} B 50")
    lines.append(".ends row")
    return "\n".join(lines) + "\n"


def instances(text):
    return [line.split() for line in text.splitlines()
            if line.split()[:1] and line.split()[0][0] in "Xx"]


def test_a_row_lumps_into_one_instance_for_each_run_of_equal_fingers():
    text, fingers, count = rewrite.lumped(row())
    assert (fingers, count) == (4, 3)
    multipliers = sorted(tokens[-1] for tokens in instances(text))
    assert multipliers == ["m=1", "m=1", "m=2"]


def test_lumping_four_at_a_time_splits_a_longer_run():
    text, fingers, count = rewrite.lumped(row(sizes=(SIZE,) * 6), fingers=4)
    assert (fingers, count) == (6, 2)
    assert sorted(tokens[-1] for tokens in instances(text)) == ["m=2", "m=4"]


def test_lumping_merges_each_side_of_mirrored_fingers_on_its_own_net():
    text, _, _ = rewrite.lumped(row(sizes=(SIZE,) * 3))
    (tokens,) = instances(text)
    drain, gate, source, bulk = tokens[1:5]
    assert (drain.split("__")[0].upper(), source.split("__")[0].upper()) in {("D", "S"), ("S", "D")}
    assert gate.upper().startswith("G__") and bulk.upper().startswith("B__")
    # the strip resistors between merged terminals are gone, the contacts stay
    assert not re.search(r"^Rs", text, re.MULTILINE)
    assert len(re.findall(r"^Rc", text, re.MULTILINE)) == 6


def test_lumping_keeps_bulk_apart_from_source():
    # bulk and source share no net name here, but a bulk on the source's net must stay apart too
    case = row(sizes=(SIZE,) * 2).replace("B__b", "S__b")
    text, _, _ = rewrite.lumped(case)
    (tokens,) = instances(text)
    drain, _, source, bulk = (token.lower() for token in tokens[1:5])
    assert bulk != drain and bulk != source


def test_lumping_a_netlist_without_the_model_changes_nothing():
    case = ".subckt cell A B\nR1 A B 1\n.ends cell\n"
    assert rewrite.lumped(case) == (case, 0, 0)


@pytest.mark.parametrize("fingers", [0, -1, 2.5, True, "4"])
def test_lumping_by_no_count_fails(fingers):
    with pytest.raises(BenchError, match="no lumping"):
        rewrite.lumped(row(), fingers=fingers)


def test_lumping_a_finger_that_already_sets_m_fails():
    with pytest.raises(BenchError, match="already sets m"):
        rewrite.lumped(row().replace(f"{FET} {SIZE}", f"{FET} {SIZE} m=2", 1))


def test_lumping_neighbours_on_other_nets_fails():
    case = row(sizes=(SIZE,) * 2).replace("D__x1f1", "Q__x1f1")
    with pytest.raises(BenchError, match="other nets"):
        rewrite.lumped(case)


def test_lumping_a_finger_with_three_neighbours_fails():
    case = row(sizes=(SIZE,) * 4).replace(".ends row", "Rx D__x1f1 D__x3f3 1\n.ends row")
    with pytest.raises(BenchError, match="3 neighbouring fingers"):
        rewrite.lumped(case)


def test_lumping_fingers_in_a_closed_ring_fails():
    case = (f".subckt ring D G S B\nX0 D__a G S__a B {FET} {SIZE}\nX1 D__b G S__b B {FET} {SIZE}\n"
            f"X2 D__c G S__c B {FET} {SIZE}\nR1 D__a D__b 5\nR2 S__b S__c 5\nR3 D__c D__a 5\n"
            ".ends ring\n")
    with pytest.raises(BenchError, match="closed ring"):
        rewrite.lumped(case)


def test_lumping_a_garbled_finger_fails():
    with pytest.raises(BenchError, match="not written as name"):
        rewrite.lumped(".subckt c A\nX0 A sky130_fd_pr__nfet_01v8 w=7\n.ends c\n")


# the lumped row simulated against the row finger by finger
DECK = """* a clamp row finger by finger and lumped, in the kit's model
.lib {models} ss
.temp 85
.include {netlist}
Xrow d g 0 0 row
Vd d 0 1.0
Vg g 0 1.6
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
op
let row_a = -i(vd)
print row_a
.endc
.end
"""


def row_current(tmp_path, text, name):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "row.spice").write_text(text)
    deck = DECK.format(models=tech.model_library(), netlist=folder / "row.spice")
    return ngspice.run(deck, "row_a", folder=folder, name=name)


def test_lumped_row_draws_the_current_of_its_fingers(tmp_path):
    case = row(sizes=(END,) + (SIZE,) * 6 + (END,))
    lumped, _, count = rewrite.lumped(case)
    assert count == 3
    whole = row_current(tmp_path, case, "whole")
    assert whole > 1e-3
    assert row_current(tmp_path, lumped, "lumped") == pytest.approx(whole, rel=5e-3)


def test_lumped_row_with_its_bulk_on_the_source_would_differ(tmp_path):
    # the neighbour of the lumping: bulk merged with source as one node, which the rule never does
    case = row(sizes=(END,) + (SIZE,) * 6 + (END,))
    lumped, _, _ = rewrite.lumped(case)
    tokens = instances(lumped)
    shorted = lumped
    for finger in tokens:
        shorted = shorted.replace(" ".join(finger), " ".join(finger[:4] + [finger[3]] + finger[5:]))
    whole = row_current(tmp_path, case, "whole")
    assert not row_current(tmp_path, shorted, "shorted") == pytest.approx(whole, rel=5e-3)


# each step of the bench's copy against the copy without it, on the slot
def test_each_step_is_checked_where_the_met_zap_row_has_its_smallest_margin():
    assert (zap_reduction.BENCH, zap_reduction.CORNER["process"], zap_reduction.CORNER["temp_c"],
            zap_reduction.RISE_S) == ("hbm_ps", "ss", -40.0, 2e-9)
    assert [step.name for step in zap_reduction.STEPS] == ["conductance_rule", "lumping",
                                                           "charge_tolerance"]


def test_the_checked_points_are_the_test_runs():
    runs = {"conductance_rule": ("hbm_ps_ss_cold_whole", "hbm_ps_ss_cold_rule"),
            "lumping": ("hbm_ps_ss_cold_rule", "hbm_ps_ss_cold"),
            "charge_tolerance": ("hbm_ps_ss_cold_default_chgtol", "hbm_ps_ss_cold")}
    for step in zap_reduction.STEPS:
        before, after = runs[step.name]
        assert (ZAP_RUNS[before][6], ZAP_RUNS[after][6]) == (step.before, step.after)
        assert ZAP_RUNS[before][:6] == ZAP_RUNS[after][:6] == ("hbm_ps", "ss", -40.0, "high",
                                                               "high", 1.0)


def step_changes(zap_runs, before, after):
    return zap_reduction.deviation(zap_runs[before][0], zap_runs[after][0])


def test_conductance_rule_is_within_a_tenth_of_a_percent_of_the_whole(zap_runs):
    changes = step_changes(zap_runs, "hbm_ps_ss_cold_whole", "hbm_ps_ss_cold_rule")
    assert zap_reduction.within(changes, 1e-3)
    assert zap_runs["hbm_ps_ss_cold_rule"][0]["pad_peak_v"] > 4.5


def test_a_ten_times_stronger_rule_is_caught(zap_runs):
    changes = step_changes(zap_runs, "hbm_ps_ss_cold_whole", "hbm_ps_ss_cold_stronger_rule")
    assert not zap_reduction.within(changes, 1e-3)


def test_lumping_is_within_half_a_percent_of_the_fingers(zap_runs):
    assert zap_reduction.within(step_changes(zap_runs, "hbm_ps_ss_cold_rule", "hbm_ps_ss_cold"),
                                5e-3)


def test_charge_tolerance_is_within_a_tenth_of_a_percent_of_the_default(zap_runs):
    changes = step_changes(zap_runs, "hbm_ps_ss_cold_default_chgtol", "hbm_ps_ss_cold")
    assert zap_reduction.within(changes, 1e-3)


# the comparison
@pytest.mark.parametrize("after, inside", [(1.00099, True), (1.00101, False), (0.99901, True),
                                           (0.99899, False)])
def test_a_change_just_either_side_of_the_tolerance(after, inside):
    changes = zap_reduction.deviation({"pad_peak_v": 1.0, "end_ratio": 0.5},
                                      {"pad_peak_v": after, "end_ratio": 0.5})
    assert zap_reduction.within(changes, 1e-3) is inside


@pytest.mark.parametrize("first, second", [(1.002, 1.0), (1.0, 1.002)])
def test_the_larger_change_decides_in_either_order(first, second):
    changes = zap_reduction.deviation({"pad_peak_v": 1.0, "end_ratio": 1.0},
                                      {"pad_peak_v": first, "end_ratio": second})
    assert not zap_reduction.within(changes, 1e-3)
    assert zap_reduction.within(changes, 3e-3)


@pytest.mark.parametrize("before, after", [({"pad_peak_v": 1.0}, {"pad_peak_v": 1.0}),
                                           ({"pad_peak_v": 1.0, "end_ratio": 0.5},
                                            {"end_ratio": 0.5})])
def test_a_copy_without_a_figure_fails(before, after):
    with pytest.raises(ngspice.SimulationError, match="gives no"):
        zap_reduction.deviation(before, after)


@pytest.mark.parametrize("first, second", [(math.nan, 1.0), (1.0, math.inf), (0.0, 1.0)])
def test_a_figure_that_gives_no_relative_change_fails(first, second):
    with pytest.raises(ngspice.SimulationError, match="no relative change"):
        zap_reduction.deviation({"pad_peak_v": first, "end_ratio": 1.0},
                                {"pad_peak_v": second, "end_ratio": 1.0})


@pytest.mark.parametrize("tolerance", [0.0, -1e-3, math.nan])
def test_no_tolerance_fails(tolerance):
    with pytest.raises(ngspice.SimulationError, match="not a positive number"):
        zap_reduction.within({"pad_peak_v": 0.0}, tolerance)


def test_nothing_to_compare_fails():
    with pytest.raises(ngspice.SimulationError, match="no figure"):
        zap_reduction.within({}, 1e-3)
