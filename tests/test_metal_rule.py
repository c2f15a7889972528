import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from gasketpad import clamp_sizing, metal_rule, tech
from gasketpad.cells import clamp
from gasketpad.magic import Layout, Rect

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "faults" / "vss_channel_via_one_block.patch"


def strip_load(width_nm, current_a, name="strip"):
    layout = Layout("strip")
    layout.paint(tech.MET1, Rect(0, 0, width_nm, 10000))
    flat = metal_rule.Flat(layout, [])
    capacity = metal_rule.section_capacity_a(flat, [tech.MET1], [metal_rule.across(5000, -1000, 20000)])
    return metal_rule.Load(name, "a met1 strip", "the test's current", (metal_rule.PAD_VSS,),
                           current_a, capacity)


def at_ratio(ratio, name="strip"):
    return strip_load(1000, clamp_sizing.metal_capacity_a_per_um(tech.MET1) * ratio, name)


def write_list(path, rows):
    path.write_text(metal_rule.HEADER + "\n" + "".join(f"{row}\n" for row in rows))
    return path


@pytest.fixture(scope="module")
def drawn(slot):
    fet, array, _ = clamp.clamp_fet()
    return {load.name: load for load in metal_rule.loads(slot, fet, array)}


# the rule at its limit
def test_a_conductor_at_capacity_passes():
    load = strip_load(1000, clamp_sizing.metal_capacity_a_per_um(tech.MET1) * 1000 / 1000)
    assert load.ratio == 1.0
    assert metal_rule.judge([load], {}).passed


def test_a_conductor_one_grid_step_narrower_fails():
    load = strip_load(1000 - tech.GRID, clamp_sizing.metal_capacity_a_per_um(tech.MET1) * 1000 / 1000)
    verdict = metal_rule.judge([load], {})
    assert not verdict.passed
    assert "strip (a met1 strip)" in verdict.failures[0]


def test_a_new_conductor_over_the_rule_fails():
    verdict = metal_rule.judge([at_ratio(1.0), at_ratio(2.0, "new")], {})
    assert verdict.failures == [verdict.failures[0]]
    assert "new (a met1 strip)" in verdict.failures[0] and "not on the list" in verdict.failures[0]


def test_a_grown_ratio_fails():
    load = at_ratio(1.6)
    assert metal_rule.judge([load], {"strip": metal_rule.listed_ratio(load.ratio)}).passed
    verdict = metal_rule.judge([load], {"strip": metal_rule.listed_ratio(load.ratio) - 0.01})
    assert not verdict.passed
    assert "grown from the listed 1.59" in verdict.failures[0]


def test_a_ratio_fallen_by_one_hundredth_fails():
    load = at_ratio(1.6)
    verdict = metal_rule.judge([load], {"strip": metal_rule.listed_ratio(load.ratio) + 0.01})
    assert not verdict.passed
    assert "fallen from the listed 1.61 to 1.60" in verdict.failures[0]


def test_a_fallen_ratio_fails_and_names_the_generator(tmp_path, capsys):
    path = write_list(tmp_path / "list.txt", ["strip 1.70"])
    assert not metal_rule.check([at_ratio(1.6)], path)
    err = capsys.readouterr().err
    assert "fallen from the listed 1.70 to 1.60" in err
    assert "python3 -m gasketpad.metal_rule --write" in err


def test_a_listed_conductor_under_the_rule_fails(tmp_path, capsys):
    path = write_list(tmp_path / "list.txt", ["strip 1.70"])
    assert not metal_rule.check([at_ratio(0.9)], path)
    assert "listed at 1.70 but meets the rule at 0.90" in capsys.readouterr().err


def test_a_listed_name_that_is_no_conductor_fails():
    verdict = metal_rule.judge([at_ratio(0.5)], {"gone": 1.5})
    assert not verdict.passed and "gone" in verdict.failures[0]


def test_a_ratio_that_cannot_be_judged_fails():
    load = metal_rule.Load("strip", "a met1 strip", "", (), float("nan"), 1.0)
    assert not metal_rule.judge([load], {"strip": 2.0}).passed
    empty = metal_rule.Load("strip", "a met1 strip", "", (), 1.0, 0.0)
    assert not metal_rule.judge([empty], {"strip": 2.0}).passed


def test_listed_ratios_round_up_to_the_hundredth():
    assert metal_rule.listed_ratio(1.004) == 1.01
    assert metal_rule.listed_ratio(13.73) == 13.73


# the list
def test_a_missing_list_fails(tmp_path, capsys):
    assert not metal_rule.check([at_ratio(0.5)], tmp_path / "none.txt")
    assert "missing" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "strip 1.50\n",
    metal_rule.HEADER + "\nstrip 1.5\n",
    metal_rule.HEADER + "\nstrip nan\n",
    metal_rule.HEADER + "\nstrip\n",
    metal_rule.HEADER + "\nstrip 1.50 extra\n",
    metal_rule.HEADER + "\nstrip 1.50\nstrip 1.60\n",
    metal_rule.HEADER + "\nstrip 0.90\n",
    metal_rule.HEADER + "\nstrip 1.00\n",
    "",
])
def test_a_garbled_list_fails(tmp_path, text):
    path = tmp_path / "list.txt"
    path.write_text(text)
    with pytest.raises(metal_rule.MetalRuleError):
        metal_rule.read_list(path)
    assert not metal_rule.check([at_ratio(1.6)], path)


def test_the_written_list_reads_back(tmp_path, drawn):
    found = list(drawn.values())
    path = tmp_path / "list.txt"
    path.write_text(metal_rule.list_text(found))
    listed = metal_rule.read_list(path)
    assert listed == {load.name: metal_rule.listed_ratio(load.ratio) for load in found
                      if load.ratio > 1}
    assert metal_rule.check(found, path)


# worst picks, both orders
def test_the_worst_load_is_picked_in_either_order():
    low, high = at_ratio(1.2, "a"), at_ratio(1.5, "a")
    assert metal_rule.worst([low, high]) is high
    assert metal_rule.worst([high, low]) is high
    assert metal_rule.merged([low, high]) == [high]
    assert metal_rule.merged([high, low]) == [high]


@pytest.mark.parametrize("widths", [(500, 400), (400, 500)])
def test_the_narrowest_finger_is_picked_in_either_order(widths):
    layout = Layout("fingers")
    layout.paint(tech.MET1, Rect(0, 0, widths[0], 5000))
    layout.paint(tech.MET1, Rect(2000, 0, 2000 + widths[1], 5000))
    flat = metal_rule.Flat(layout, [])
    found = metal_rule.finger_loads(flat, "fingers", "", "", (), [tech.MET1],
                                    metal_rule.across(2500, -1000, 5000), [0.1, 0.1])
    narrow = metal_rule.worst(found)
    assert narrow.capacity_a == pytest.approx(clamp_sizing.metal_capacity_a_per_um(tech.MET1) * 0.4)


@pytest.mark.parametrize("currents", [(0.1, 0.2), (0.2, 0.1)])
def test_the_finger_of_the_larger_current_is_picked_in_either_order(currents):
    layout = Layout("fingers")
    layout.paint(tech.MET1, Rect(0, 0, 500, 5000))
    layout.paint(tech.MET1, Rect(2000, 0, 2500, 5000))
    flat = metal_rule.Flat(layout, [])
    found = metal_rule.finger_loads(flat, "fingers", "", "", (), [tech.MET1],
                                    metal_rule.across(2500, -1000, 5000), list(currents))
    assert metal_rule.worst(found).current_a == 0.2


def test_a_finger_count_other_than_drawn_fails():
    layout = Layout("fingers")
    layout.paint(tech.MET1, Rect(0, 0, 500, 5000))
    flat = metal_rule.Flat(layout, [])
    with pytest.raises(metal_rule.MetalRuleError, match="crosses 1 fingers, where 2"):
        metal_rule.finger_loads(flat, "fingers", "", "", (), [tech.MET1],
                                metal_rule.across(2500, -1000, 5000), [0.1, 0.1])


def test_a_conductor_with_no_drawn_metal_fails(slot):
    fet, array, _ = clamp.clamp_fet()
    walk = metal_rule.Walk(slot, fet, array)
    with pytest.raises(metal_rule.MetalRuleError, match="no drawn metal"):
        walk.conductor("nothing", "a line off the slot", "", (), 1.0, [tech.MET1],
                       [metal_rule.across(-5000, -9000, -8000)])


@pytest.mark.parametrize("current", [0.0, -1.0, float("nan"), float("inf")])
def test_a_zap_current_that_is_not_a_positive_number_fails(slot, current):
    fet, array, _ = clamp.clamp_fet()
    with pytest.raises(metal_rule.MetalRuleError):
        metal_rule.Walk(slot, fet, array, current_a=current)


# the drawn slot
def test_the_drawn_slot_meets_its_list(drawn):
    assert metal_rule.check(list(drawn.values()))


def test_the_list_says_which_command_writes_it():
    first = metal_rule.LIST.read_text().splitlines()[0]
    assert first.startswith("# generated by python3 -m gasketpad.metal_rule --write:")


# drawn ratios that fell
@pytest.mark.parametrize("name, field, factor, message", [
    ("clamp_left_trunk", "current_a", 0.5, "listed at 1.36 but meets the rule at 0.68"),
    ("dn_tap_bus", "capacity_a", 2.0, "fallen from the listed 21.25 to 10.63"),
    ("dn_strap_via2", "capacity_a", 2.0, "fallen from the listed 3.67 to 1.84"),
])
def test_a_drawn_ratio_that_fell_fails(drawn, monkeypatch, capsys, name, field, factor, message):
    load = drawn[name]
    changed = replace(load, **{field: getattr(load, field) * factor})
    found = [changed if other.name == name else other for other in drawn.values()]
    assert not metal_rule.check(found)
    assert message in capsys.readouterr().err
    monkeypatch.setattr(metal_rule, "loads", lambda: found)
    assert metal_rule.main([]) == 1


def test_a_listed_name_missing_from_the_drawing_fails(tmp_path, drawn, monkeypatch, capsys):
    path = tmp_path / "list.txt"
    path.write_text(metal_rule.LIST.read_text() + "gone 1.50\n")
    monkeypatch.setattr(metal_rule, "LIST", path)
    monkeypatch.setattr(metal_rule, "loads", lambda: list(drawn.values()))
    assert metal_rule.main([]) == 1
    assert "the list names gone, which is no conductor" in capsys.readouterr().err


@pytest.mark.parametrize("line, garbled", [("dn_tap_bus 21.25", "dn_tap_bus 21.2"),
                                           ("dn_tap_bus 21.25", "dn_tap_bus"),
                                           ("clamp_left_trunk 1.36", "clamp_left_trunk 1.36 A")])
def test_a_garbled_line_of_the_committed_list_fails(tmp_path, drawn, monkeypatch, capsys, line,
                                                    garbled):
    text = metal_rule.LIST.read_text()
    assert f"\n{line}\n" in text
    path = tmp_path / "list.txt"
    path.write_text(text.replace(f"\n{line}\n", f"\n{garbled}\n"))
    monkeypatch.setattr(metal_rule, "LIST", path)
    monkeypatch.setattr(metal_rule, "loads", lambda: list(drawn.values()))
    assert metal_rule.main([]) == 1
    assert "is not a name and a ratio" in capsys.readouterr().err


def test_the_pending_rows_equal_the_list():
    listed = metal_rule.read_list(metal_rule.LIST)
    rows = metal_rule.pending_ratios(metal_rule.PENDING.read_text())
    assert rows == listed


def test_every_zap_mode_has_its_path(drawn):
    modes = {zap for load in drawn.values() for zap in load.zaps}
    assert modes == {metal_rule.PAD_VDD, metal_rule.PAD_VSS, metal_rule.BELOW_VSS,
                     metal_rule.BELOW_VDD, metal_rule.VDD_VSS}


# the clamp's part of the walk under PAD below VDD
CLAMP_PATH = {"vdd_plate", "clamp_drain_strips", "clamp_source_sheets", "clamp_right_trunk"}


class WalkWithoutBelowVdd(metal_rule.Walk):
    """The walk with PAD below VDD left out of the clamp's part."""
    THROUGH_CLAMP = (metal_rule.PAD_VSS, metal_rule.VDD_VSS)


def walked(kind, slot):
    fet, array, _ = clamp.clamp_fet()
    walk = kind(slot, fet, array)
    judged = {load.name: load for load in walk.walk()}
    return walk.loads, judged


def assert_below_vdd_crosses_the_clamp(loads, judged):
    names = {load.name for load in loads if metal_rule.BELOW_VDD in load.zaps}
    assert CLAMP_PATH <= names
    for name in CLAMP_PATH:
        assert metal_rule.BELOW_VDD in judged[name].zaps, name

    # the sheets carry their whole current to the left end, twice the half at each trunk
    sheets = [load for load in loads if load.name == "clamp_source_sheets"]
    below = max(load.current_a for load in sheets if metal_rule.BELOW_VDD in load.zaps)
    halves = max(load.current_a for load in sheets if metal_rule.BELOW_VDD not in load.zaps)
    assert below == pytest.approx(2 * halves, rel=1e-9)
    assert judged["clamp_source_sheets"].current_a == pytest.approx(below, rel=1e-9)


def test_pad_below_vdd_walks_the_clamp(slot):
    assert_below_vdd_crosses_the_clamp(*walked(metal_rule.Walk, slot))


def test_a_walk_without_pad_below_vdd_in_the_clamp_fails(slot, drawn):
    loads, judged = walked(WalkWithoutBelowVdd, slot)
    with pytest.raises(AssertionError):
        assert_below_vdd_crosses_the_clamp(loads, judged)
    assert judged["clamp_source_sheets"].ratio == pytest.approx(
        drawn["clamp_source_sheets"].ratio / 2, rel=1e-9)


def test_dn_cathode_finger_against_a_hand_calculation(drawn):
    # Dn: 6 strips of 0.59 um, two licon columns in 0.51 um (licon.5a each side), met1 0.03 um
    # past the contact area on each side (m1.4), so 0.57 um of 0.36 um met1; each finger
    # takes a sixth of the 1.3333 A at its end
    rule_a_per_um2 = 1.3333 / (20 * 0.845)
    hand_current = 1.3333 / 6
    hand_capacity = rule_a_per_um2 * 0.36 * 0.57
    load = drawn["dn_cathode_fingers"]
    assert load.current_a == pytest.approx(hand_current, rel=0.01)
    assert load.capacity_a == pytest.approx(hand_capacity, rel=0.01)
    assert load.ratio == pytest.approx(13.72, rel=0.01)


def test_dp_tap_finger_against_a_hand_calculation(drawn):
    # Dp: 8 strips, so an inner tap takes one strip's share, 1.3333 / 8 A, on a 2.29 um tap whose
    # contact area is 2.05 um (licon.7 each side) under 2.11 um of met1
    load = drawn["dp_tap_fingers"]
    assert load.current_a == pytest.approx(1.3333 / 8, rel=0.01)
    assert load.capacity_a == pytest.approx(1.3333 / (20 * 0.845) * 0.36 * 2.11, rel=0.01)


def test_dn_strap_against_a_hand_calculation(drawn):
    # one strap of 1 um of met1 carries the whole 1.3333 A
    assert drawn["dn_vss_strap"].ratio == pytest.approx(1.3333 / (1.3333 / (20 * 0.845) * 0.36),
                                                        rel=0.01)


def test_the_cut_rule_per_cut_against_a_hand_calculation():
    # the rule on each cut's perimeter through the thinner metal it joins
    rule = 1.3333 / (20 * 0.845)
    hand = {tech.NDIODE_CONTACT: 4 * 0.17 * 0.1, tech.MCON: 4 * 0.17 * 0.1, tech.VIA1: 4 * 0.15 * 0.36,
            tech.VIA2: 4 * 0.2 * 0.36, tech.VIA3: 4 * 0.2 * 0.845, tech.VIA4: 4 * 0.8 * 0.845}
    for layer, area_um2 in hand.items():
        assert metal_rule.cut_capacity_a(layer) == pytest.approx(rule * area_um2, rel=0.001), layer


def test_a_layer_without_a_cut_rule_fails():
    with pytest.raises(metal_rule.MetalRuleError):
        metal_rule.cut_capacity_a(tech.MET1)


def test_vss_channel_via2_against_a_hand_calculation(drawn):
    # a 6 um stack, 85 nm inset: four 1 um blocks each way, 2 by 2 cuts of via2 in each block
    cuts = 4 * 4 * 2 * 2
    load = drawn["vss_channel_via2"]
    assert load.capacity_a == pytest.approx(cuts * 1.3333 / (20 * 0.845) * 0.8 * 0.36, rel=0.01)
    assert load.current_a == pytest.approx(1.3333, rel=0.001)


# the planted fault
def test_the_channel_via2_in_one_block_fails_the_check(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copytree(ROOT / "gasketpad", copy / "gasketpad",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    done = subprocess.run([sys.executable, "-m", "gasketpad.metal_rule"], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "vss_channel_via2 (via2 from the channel up to gp_ain's VSS rail)" in done.stderr
    assert "not on the list" in done.stderr
