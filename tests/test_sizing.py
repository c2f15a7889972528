import dataclasses
import math
from pathlib import Path

import pytest

from gasketpad import clamp_sizing, magic, ngspice, probes, slot_budget, tech
from gasketpad.primitives import clamp_nmos
from wrong_coupling import halved_ctimer_coupling, swapped_gate_load

CASES = Path(__file__).parent / "cases"


def test_drain_current_matches_kit_model():
    hand, simulated, ratio = probes.compare_drain("tt", 27.0)
    assert 0.8 <= ratio <= 1.2
    assert 1e-4 < simulated < 1e-3


def test_drain_current_matches_kit_model_at_sizing_corner():
    hand, simulated, ratio = probes.compare_drain("ss", 85.0)
    assert 0.8 <= ratio <= 1.2


@pytest.fixture(scope="module")
def bins():
    return probes.bin_step()


def test_drawn_length_sits_on_the_step_between_the_kit_bins(bins):
    drawn, shorter = bins
    assert probes.checked_bin_step(drawn, shorter) > 1.0


@pytest.mark.parametrize("share, fails", [(1 + 1e-6, True), (1.0, False)])
def test_bin_step_just_past_the_derating_fails(share, fails):
    drawn = clamp_sizing.BIN_DERATING * share * 3e-4
    if fails:
        with pytest.raises(probes.SimulationError, match="over the derating"):
            probes.checked_bin_step(drawn, 3e-4)
    else:
        assert probes.checked_bin_step(drawn, 3e-4) == pytest.approx(clamp_sizing.BIN_DERATING)


@pytest.mark.parametrize("drawn, shorter", [(math.nan, 3e-4), (3e-4, math.nan), (0.0, 3e-4)])
def test_bin_step_of_a_garbled_current_fails(drawn, shorter):
    with pytest.raises(probes.SimulationError, match="drain currents"):
        probes.checked_bin_step(drawn, shorter)


def test_model_margin_covers_the_fit_in_the_kit_mode(bins):
    hand, _, _ = probes.compare_drain("ss", 85.0)
    needed = probes.checked_margin(hand, bins[0])
    assert needed <= clamp_sizing.MODEL_MARGIN


def test_model_margin_just_under_the_fit_fails(bins, monkeypatch):
    hand, _, _ = probes.compare_drain("ss", 85.0)
    needed = probes.checked_margin(hand, bins[0])
    monkeypatch.setattr(clamp_sizing, "MODEL_MARGIN", needed * (1 - 1e-6))
    with pytest.raises(probes.SimulationError, match="asks for a model margin"):
        probes.checked_margin(hand, bins[0])


@pytest.mark.parametrize("hand, kit", [(math.nan, 3e-4), (3.5e-4, math.nan), (3.5e-4, 0.0)])
def test_model_margin_of_a_garbled_current_fails(hand, kit):
    with pytest.raises(probes.SimulationError, match="hand current"):
        probes.checked_margin(hand, kit)


@pytest.mark.parametrize("name", ["ngspice_garbled.txt", "ngspice_no_figure.txt",
                                  "ngspice_error.txt", "ngspice_two_figures.txt"])
def test_bad_ngspice_output_fails(name):
    with pytest.raises(probes.SimulationError):
        ngspice.parse((CASES / name).read_text(), "id_per_um")


def test_good_ngspice_output_is_read():
    assert ngspice.parse((CASES / "ngspice_good.txt").read_text(), "id_per_um") == pytest.approx(3.619004e-4)


@pytest.mark.parametrize("hand, simulated", [(1.2002, 1.0), (0.7998, 1.0), (1.0, 0.8333), (1.0, 1.2503)])
def test_agreement_just_past_tolerance_fails(hand, simulated):
    with pytest.raises(probes.SimulationError):
        probes.agree(hand, simulated)


@pytest.mark.parametrize("hand, simulated", [(1.1998, 1.0), (0.8002, 1.0)])
def test_agreement_just_inside_tolerance_passes(hand, simulated):
    probes.agree(hand, simulated)


@pytest.mark.parametrize("hand, simulated", [(0.0, 1.0), (1.0, 0.0), (-1.0, -1.0), (1.0, -1.0)])
def test_agreement_with_a_zero_or_negative_figure_fails(hand, simulated):
    with pytest.raises(probes.SimulationError, match="non-positive"):
        probes.agree(hand, simulated)


@pytest.mark.parametrize("hand, simulated", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0),
                                             (1.0, math.inf), (-math.inf, 1.0), (1.0, -math.inf)])
def test_agreement_with_a_non_finite_figure_fails(hand, simulated):
    with pytest.raises(probes.SimulationError, match="non-finite"):
        probes.agree(hand, simulated)


@pytest.mark.parametrize("hand, simulated", [(1.0501, 1.0), (0.9499, 1.0), (1.0, 0.9523),
                                             (1.0, 1.0527)])
def test_coupling_agreement_just_past_its_tolerance_fails(hand, simulated):
    with pytest.raises(probes.SimulationError):
        probes.agree(hand, simulated, probes.COUPLING_TOLERANCE)


@pytest.mark.parametrize("hand, simulated", [(1.0499, 1.0), (0.9501, 1.0)])
def test_coupling_agreement_just_inside_its_tolerance_passes(hand, simulated):
    probes.agree(hand, simulated, probes.COUPLING_TOLERANCE)


def test_gate_load_hand_check():
    # 1000 um of 0.18 um fingers: overlap 0.24631 fF/um (cgso 0.24491 plus cf
    # 0.00141) on each side; channel 0.18 - 2 x 0.00988 = 0.16024 um under
    # 8.3206 fF/um2 is 1.3333 pF, of which two thirds, 0.8889 pF, is the source's
    load = clamp_sizing.gate_load(1000.0, 180)
    assert load.drain_pf == pytest.approx(0.2463, rel=1e-3)
    assert load.source_pf == pytest.approx(0.2463 + 0.8889, rel=1e-3)


def test_halving_ctimer_lowers_the_coupling():
    width = clamp_sizing.clamp().width_um
    full = clamp_sizing.coupling(clamp_sizing.CTIMER_PF, width)
    assert clamp_sizing.coupling(clamp_sizing.CTIMER_PF / 2, width) < full - 0.05


def test_halving_the_width_raises_the_coupling():
    width = clamp_sizing.clamp().width_um
    full = clamp_sizing.coupling(clamp_sizing.CTIMER_PF, width)
    assert clamp_sizing.coupling(clamp_sizing.CTIMER_PF, width / 2) > full + 0.05


@pytest.mark.parametrize("capacitors", [[9.72, 11.88], [11.88, 9.72]])
def test_weakest_coupling_is_the_low_ctimer_in_either_order(capacitors):
    width = clamp_sizing.clamp().width_um
    assert clamp_sizing.weakest_coupling(width, capacitors=capacitors) == clamp_sizing.coupling(9.72, width)


def test_spread_given_the_other_way_sizes_the_same_clamp(monkeypatch):
    size = clamp_sizing.clamp()
    monkeypatch.setattr(clamp_sizing, "CTIMER_SPREAD", -clamp_sizing.CTIMER_SPREAD)
    assert clamp_sizing.clamp() == size


@pytest.mark.parametrize("corners", [[("ss", 85.0), ("tt", 27.0)], [("tt", 27.0), ("ss", 85.0)],
                                     [("ss", 85.0), ("ss", -40.0)], [("ss", -40.0), ("ss", 85.0)]])
def test_weakest_corner_in_either_order(corners):
    assert clamp_sizing.weakest_corner(1.5, corners) == ("ss", 85.0)


def test_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        clamp_sizing.weakest_corner(1.5, [])


def test_sizing_corners_in_the_other_order_size_the_same_clamp(monkeypatch):
    size = clamp_sizing.clamp()
    monkeypatch.setattr(clamp_sizing, "SIZING_CORNERS", tuple(reversed(clamp_sizing.SIZING_CORNERS)))
    assert clamp_sizing.clamp() == size


def test_clamp_is_the_smallest_that_carries_the_target():
    size = clamp_sizing.clamp()
    smaller = dataclasses.replace(size, fingers_per_row=size.fingers_per_row - 2)
    assert clamp_sizing.clamp_current(smaller, size.vds, size.vgs) < clamp_sizing.HBM_PEAK_A * clamp_sizing.MODEL_MARGIN


def test_source_resistance_lowers_the_current():
    # I = W f(Vg - I Rs): with Rs the current sits below W f(Vg) and above W f(Vg - W f(Vg) Rs)
    size = clamp_sizing.clamp()
    path = clamp_sizing.clamp_path(size)
    source = path.source_contact_ohms + path.source_metal_ohms + clamp_sizing.planned_source_allowance(size)
    ideal = size.width_um * clamp_sizing.drain_current_per_um(size.vgs, 85.0, "ss")
    floor = size.width_um * clamp_sizing.drain_current_per_um(size.vgs - ideal * source, 85.0, "ss")
    assert floor < clamp_sizing.clamp_current(size, size.vds, size.vgs) < ideal


def saturation_edge_v(size):
    path = clamp_sizing.clamp_path(size)
    source = path.source_contact_ohms + path.source_metal_ohms + clamp_sizing.planned_source_allowance(size)
    drain = path.drain_contact_ohms + path.drain_metal_ohms + clamp_sizing.DRAIN_WIRING_OHMS
    current = clamp_sizing.clamp_current(size, size.vds, size.vgs)
    return size.vgs - clamp_sizing.threshold(size.temp_c, size.process) + current * drain


def test_clamp_just_inside_saturation_is_accepted():
    size = clamp_sizing.clamp()
    clamp_sizing.clamp_current(size, saturation_edge_v(size) + 1e-3, size.vgs)


def test_clamp_just_out_of_saturation_is_refused():
    size = clamp_sizing.clamp()
    with pytest.raises(clamp_sizing.SizingError, match="saturation"):
        clamp_sizing.clamp_current(size, saturation_edge_v(size) - 1e-3, size.vgs)


def test_gate_delay_at_its_limit_keeps_the_size(monkeypatch):
    size = clamp_sizing.clamp()
    monkeypatch.setattr(clamp_sizing, "GATE_TAU_LIMIT_NS", clamp_sizing.clamp_path(size).gate_tau_ns)
    assert clamp_sizing.clamp() == size


def test_gate_delay_just_past_its_limit_takes_more_rows(monkeypatch):
    size = clamp_sizing.clamp()
    monkeypatch.setattr(clamp_sizing, "GATE_TAU_LIMIT_NS", clamp_sizing.clamp_path(size).gate_tau_ns * (1 - 1e-6))
    assert clamp_sizing.clamp().rows > size.rows


def test_row_exactly_filling_the_slot_keeps_the_size(monkeypatch):
    size = clamp_sizing.clamp()
    exact = 2 * clamp_sizing.ARRAY_MARGIN_NM + size.fingers_per_row * clamp_sizing.finger_pitch_nm()
    monkeypatch.setattr(clamp_sizing, "SLOT_WIDTH_NM", exact)
    assert clamp_sizing.clamp() == size


def test_slot_one_grid_step_narrower_changes_the_size(monkeypatch):
    size = clamp_sizing.clamp()
    exact = 2 * clamp_sizing.ARRAY_MARGIN_NM + size.fingers_per_row * clamp_sizing.finger_pitch_nm()
    monkeypatch.setattr(clamp_sizing, "SLOT_WIDTH_NM", exact - tech.GRID)
    narrower = clamp_sizing.clamp()
    assert narrower.fingers_per_row < size.fingers_per_row
    assert narrower.rows > size.rows


def test_fewer_rows_cannot_meet_the_limits():
    size = clamp_sizing.clamp()
    fewer = clamp_sizing.fewest_fingers(size.rows - 2, 2)
    assert fewer is None or clamp_sizing.clamp_path(fewer).gate_tau_ns > clamp_sizing.GATE_TAU_LIMIT_NS


def test_hand_current_hand_check():
    # tt, 27 C, Vgs 1.6 V: Cox 8.3206e-3 F/m2, Vov 1.15 V, Ec L 1.152 V
    # (vsat 8e4 m/s, mu 0.025 m2/Vs, L 0.18 um), so 8e4 x 8.3206e-3 x 1.3225 / 2.302
    # = 382.4 A/m
    assert clamp_sizing.drain_current_per_um(1.6, 27.0, "tt") == pytest.approx(3.824e-4, rel=1e-3)


def test_slow_hot_corner_gives_less_current():
    assert clamp_sizing.drain_current_per_um(1.6, 85.0, "ss") < clamp_sizing.drain_current_per_um(1.6, 27.0, "tt")
    assert clamp_sizing.drain_current_per_um(1.6, 27.0, "ff") > clamp_sizing.drain_current_per_um(1.6, 27.0, "tt")


def test_unknown_process_is_refused():
    with pytest.raises(ValueError):
        clamp_sizing.drain_current_per_um(1.6, 27.0, "nokit")


def drawn_drain_strip_width_nm(size):
    array = clamp_nmos.draw(size.finger_w_nm, size.finger_l_nm, 2, 2)
    pitch = size.finger_l_nm + clamp_nmos.SD_NM
    strips = [rect for rect in array.layout.on(tech.MET1) if pitch <= rect.x0 < 2 * pitch]
    assert len(strips) == 2
    return strips[0].width


def test_finger_strips_carry_their_current():
    size = clamp_sizing.clamp()
    width_nm = drawn_drain_strip_width_nm(size)
    assert clamp_sizing.clamp_path(size).strip_width_um == pytest.approx(width_nm / 1000)
    assert size.strip_current_a <= width_nm / 1000 * clamp_sizing.metal_capacity_a_per_um(tech.MET1)


def test_gate_delay_matches_ladder():
    hand, simulated, ratio = probes.compare_gate()
    assert 0.9 <= ratio <= 1.1
    assert hand < 0.1 * 2e-9


def test_gate_delay_of_a_single_fed_bar_is_caught():
    # a bar fed from one end has four times the delay at its far end
    path = clamp_sizing.clamp_path(clamp_sizing.clamp())
    with pytest.raises(probes.SimulationError):
        probes.agree(path.gate_tau_ns * 4e-9, probes.simulate_gate(path.bar_ohms, path.row_gate_pf * 1e-12))


def test_strip_contacts_fit_the_strip():
    size = clamp_sizing.clamp()
    path = clamp_sizing.clamp_path(size)
    assert path.licon_per_strip == 20
    assert path.mcon_per_strip == 19
    assert path.drain_contact_ohms < 0.05


def test_missing_ngspice_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="ngspice is not on PATH"):
        probes.simulate_drain(1.6, 2.5)


def test_ngspice_nonzero_exit_fails(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'id_per_um = 3.6e-04'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(probes.SimulationError, match="exited 1"):
        probes.simulate_drain(1.6, 2.5)


@pytest.fixture(scope="module")
def extracted():
    return probes.probe_extracted()


def test_extracted_clamp_matches_hand_current(extracted):
    hand, simulated, ratio = probes.compare_extracted(extracted)
    assert 0.8 <= ratio <= 1.2


def test_extracted_clamp_carries_the_hbm_peak(extracted):
    assert extracted.gate_v == pytest.approx(clamp_sizing.clamp().vgs, abs=1e-3)
    assert extracted.extracted_a >= clamp_sizing.HBM_PEAK_A
    assert extracted.extracted_a < extracted.schematic_a


@pytest.mark.parametrize("name", ["coupling_nominal", "coupling_low"])
def test_coupling_matches_ac_of_extracted_array(extracted, name):
    hand, simulated, ratio = probes.compare_coupling(extracted)[name]
    assert 0.95 <= ratio <= 1.05


# the gate load's sides swapped puts the hand coupling at 1.15 (nominal) and
# 1.17 (low) of the AC figure, Ctimer halved at 0.86 and 0.85
@pytest.mark.parametrize("name", ["coupling_nominal", "coupling_low"])
@pytest.mark.parametrize("function, planted", [("gate_load", swapped_gate_load),
                                               ("coupling", halved_ctimer_coupling)])
def test_coupling_with_the_sides_swapped_or_ctimer_halved_is_caught(extracted, monkeypatch, name,
                                                                    function, planted):
    size = clamp_sizing.clamp()
    ctimer = dict(probes.coupling_points())[name]
    monkeypatch.setattr(probes, "coupling_points", lambda: [(name, ctimer)])
    monkeypatch.setattr(clamp_sizing, function, planted)
    with pytest.raises(probes.SimulationError, match="differ by"):
        probes.compare_coupling(extracted, size)


@pytest.fixture(scope="module")
def twice_the_rows(tmp_path_factory):
    """gp_clamp_fet at 20 rows of today's fingers, extracted in a copy of the project, and its probe."""
    netlist_path, size = probes.row_copy(20, tmp_path_factory.mktemp("rows") / "copy")
    return netlist_path, size, probes.probe_extracted(netlist_path, size)


def test_copy_at_twice_the_rows_holds_its_fingers(twice_the_rows):
    netlist_path, size, _ = twice_the_rows
    devices = [line for line in netlist_path.read_text().splitlines() if line.startswith("X")]
    assert size.rows == 20 and len(devices) == 20 * clamp_sizing.clamp().fingers_per_row


@pytest.mark.xfail(strict=True, raises=probes.SimulationError, reason=(
    "at 20 rows of 84 fingers the hand model gives 1.540 A with its source allowance of "
    "0.206 Ohm against 1.986 A from the extracted copy (-22.5 %), at 2.05 V and 1.434 V, ss and "
    "85 C; Magic's rc network of the cell gives its met2 and met3 VSS trunks almost no resistance "
    "along their length, so the extracted source wiring falls from 10 to 20 rows while the drawn "
    "metal's rises by about 0.09 Ohm"))
def test_extracted_clamp_at_twice_the_rows_matches_hand_current(twice_the_rows):
    _, size, probe = twice_the_rows
    probes.compare_extracted(probe, size)


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason=(
    "the source allowance held at 0.12 Ohm puts the hand current at 20 rows at 1.882 A against "
    "1.986 A extracted (-5.3 %), inside the 20 % check, because the extracted trunks do not "
    "grow with the rows"))
def test_fixed_source_allowance_at_twice_the_rows_is_caught(twice_the_rows, monkeypatch):
    _, size, probe = twice_the_rows
    monkeypatch.setattr(clamp_sizing, "planned_source_allowance",
                        lambda size: clamp_sizing.SOURCE_WIRING_OHMS)
    with pytest.raises(probes.SimulationError, match="differ by"):
        probes.compare_extracted(probe, size)


def test_row_copy_without_signoff_fails(tmp_path, monkeypatch):
    which = magic.shutil.which
    monkeypatch.setattr(magic.shutil, "which", lambda name: None if name == "signoff" else which(name))
    with pytest.raises(FileNotFoundError, match="signoff"):
        probes.row_copy(20, tmp_path / "copy")


def test_row_copy_whose_extraction_fails_is_refused(tmp_path, monkeypatch):
    which = magic.shutil.which
    monkeypatch.setattr(magic.shutil, "which",
                        lambda name: "/bin/false" if name == "signoff" else which(name))
    with pytest.raises(probes.SimulationError, match="exited 1"):
        probes.row_copy(4, tmp_path / "copy")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        probes.probe_extracted(tmp_path / "gp_clamp_fet.spice")


def test_no_fitting_size_fails(monkeypatch):
    monkeypatch.setattr(clamp_sizing, "SLOT_WIDTH_NM", 2 * clamp_sizing.ARRAY_MARGIN_NM + 900)
    with pytest.raises(clamp_sizing.SizingError):
        clamp_sizing.clamp()


def test_rtimer_hand_check():
    # two segments of 14.31 um of res_xhigh_po_0p69 at the low sheet, 1700 Ohm:
    # heads 2 x 188.2 / (0.634 + 1.41) = 184.15 Ohm and body 1700 x 14.2508 / 0.634
    # = 38211.2 Ohm a segment, 76790.7 Ohm in all; at 85 C the kit's tc1
    # (-2.47e-3) and tc2 (2.7e-6) scale it by 0.86152
    assert clamp_sizing.rtimer_ohms(28620, 2, "low", 85.0) == pytest.approx(66157, rel=1e-3)


@pytest.mark.parametrize("corners", [[("low", 85.0), ("low", -40.0)], [("low", -40.0), ("low", 85.0)]])
def test_lowest_rtimer_in_either_order(corners):
    assert clamp_sizing.lowest_rtimer_ohms(28620, 2, corners) == clamp_sizing.rtimer_ohms(28620, 2, "low", 85.0)


def test_no_timer_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        clamp_sizing.lowest_rtimer_ohms(28620, 2, [])


def test_timer_meets_its_limit_at_low_r_and_low_c():
    size = clamp_sizing.clamp()
    timer = clamp_sizing.timer(size)
    assert timer.constant_us["low"] >= clamp_sizing.TIMER_LIMIT_US * clamp_sizing.TIMER_MARGIN
    assert timer.shortest_us == timer.constant_us["low"]


def test_timer_one_grid_step_shorter_misses_its_limit():
    size = clamp_sizing.clamp()
    timer = clamp_sizing.timer(size)
    shorter = timer.rtimer_length_nm - timer.segments * tech.GRID
    lowest = clamp_sizing.lowest_rtimer_ohms(shorter, timer.segments, clamp_sizing.TIMER_CORNERS)
    low_pf = clamp_sizing.CTIMER_PF * (1 - clamp_sizing.CTIMER_SPREAD)
    assert clamp_sizing.timer_constant_us(lowest, low_pf, timer.gate_pf) < \
        clamp_sizing.TIMER_LIMIT_US * clamp_sizing.TIMER_MARGIN


def test_timer_counts_the_gate_load():
    size = clamp_sizing.clamp()
    timer = clamp_sizing.timer(size)
    load = clamp_sizing.gate_load(size.width_um)
    assert timer.gate_pf == pytest.approx(load.drain_pf + load.source_pf)
    without_gate = clamp_sizing.timer_constant_us(timer.rtimer_ohms["low"], clamp_sizing.CTIMER_PF * 0.88, 0.0)
    assert without_gate < timer.constant_us["low"]


def highest_threshold():
    return max(clamp_sizing.threshold(temp_c, process) for process, temp_c in clamp_sizing.SIZING_CORNERS)


def share_for_gate_v(gate_v, rows=8, fingers_per_row=90):
    """The clamp's share of the budget that couples gate_v onto the gate of this array."""
    width_um = rows * fingers_per_row * clamp_sizing.FINGER_W_NM / 1000
    return gate_v / clamp_sizing.weakest_coupling(width_um)


def test_gate_just_under_threshold_is_refused(monkeypatch):
    monkeypatch.setattr(clamp_sizing, "CLAMP_SHARE_V", share_for_gate_v(highest_threshold() - 1e-3))
    with pytest.raises(clamp_sizing.SizingError, match="under the threshold"):
        clamp_sizing.sized(8, 90)


def test_gate_just_over_threshold_is_accepted(monkeypatch):
    monkeypatch.setattr(clamp_sizing, "CLAMP_SHARE_V", share_for_gate_v(highest_threshold() + 1e-3))
    size = clamp_sizing.sized(8, 90)
    assert size.vgs == pytest.approx(highest_threshold() + 1e-3)
    assert size.current_per_um > 0


def test_nan_current_per_um_is_refused(monkeypatch):
    monkeypatch.setattr(clamp_sizing, "drain_current_per_um", lambda *values: math.nan)
    with pytest.raises(clamp_sizing.SizingError):
        clamp_sizing.sized(8, 90)


def test_nan_drain_voltage_is_refused():
    size = clamp_sizing.clamp()
    with pytest.raises(clamp_sizing.SizingError, match="saturation at nan V"):
        clamp_sizing.clamp_current(size, math.nan, size.vgs)


def test_nan_timer_constant_is_refused(monkeypatch):
    # only the first length's constant is nan, so a loop that passes over it
    # ends on a later length without an error
    size = clamp_sizing.clamp()
    constant = clamp_sizing.timer_constant_us
    calls = []

    def first_nan(*values):
        calls.append(values)
        return math.nan if len(calls) == 1 else constant(*values)
    monkeypatch.setattr(clamp_sizing, "timer_constant_us", first_nan)
    with pytest.raises(clamp_sizing.SizingError, match="timer constant"):
        clamp_sizing.timer(size)


def test_clamp_without_ctimer_is_refused(monkeypatch):
    # with no Ctimer only the overlap lifts the gate, 0.18 of the drain voltage
    monkeypatch.setattr(clamp_sizing, "CTIMER_PF", 0.0)
    monkeypatch.setattr(clamp_sizing, "CLAMP_SHARE_V", 2.0)
    with pytest.raises(clamp_sizing.SizingError, match="under the threshold"):
        clamp_sizing.clamp()


# 2.0 V from PAD over VDD, 1.5 V on VDD and 3.5 V on PAD
BUDGET = slot_budget.ZapBudget(1.0, {"pad": 1.0}, 1.0, 0.0, {}, {"rail": 0.5}, 1.0, {})


def planted(figure, value):
    """BUDGET with one zap figure set to the value."""
    kind = type("Planted", (slot_budget.ZapBudget,), {figure: property(lambda self: value)})
    return kind(**{field.name: getattr(BUDGET, field.name) for field in dataclasses.fields(BUDGET)})


def test_budget_within_every_limit_is_accepted():
    assert (BUDGET.pad_over_vdd_v, BUDGET.rail_v, BUDGET.pad_v) == (2.0, 1.5, 3.5)
    assert slot_budget.checked_zap(BUDGET) is BUDGET


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("figure, zap", [("pad_over_vdd_v", "PAD to VDD"),
                                         ("rail_v", "VDD to VSS"), ("pad_v", "PAD to VSS")])
def test_budget_with_a_non_finite_zap_fails(figure, zap, value):
    with pytest.raises(clamp_sizing.SizingError, match=f"zap from {zap} puts"):
        slot_budget.checked_zap(planted(figure, value))


def test_budget_with_a_nan_clamp_drop_fails():
    with pytest.raises(clamp_sizing.SizingError, match="zap from VDD to VSS puts VDD at nan V"):
        slot_budget.checked_zap(dataclasses.replace(BUDGET, clamp_v=math.nan))
