import dataclasses
from pathlib import Path

import pytest

from gasketpad import probes, sizing

CASES = Path(__file__).parent / "cases"


def test_drain_current_matches_kit_model():
    hand, simulated, ratio = probes.compare_drain("tt", 27.0)
    assert 0.8 <= ratio <= 1.2
    assert 1e-4 < simulated < 1e-3


def test_drain_current_matches_kit_model_at_sizing_corner():
    hand, simulated, ratio = probes.compare_drain("ss", 85.0)
    assert 0.8 <= ratio <= 1.2


@pytest.mark.parametrize("name", ["ngspice_garbled.txt", "ngspice_no_figure.txt",
                                  "ngspice_error.txt", "ngspice_two_figures.txt"])
def test_bad_ngspice_output_fails(name):
    with pytest.raises(probes.SimulationError):
        probes.parse((CASES / name).read_text(), "id_per_um")


def test_good_ngspice_output_is_read():
    assert probes.parse((CASES / "ngspice_good.txt").read_text(), "id_per_um") == pytest.approx(3.619004e-4)


@pytest.mark.parametrize("hand, simulated", [(1.2002, 1.0), (0.7998, 1.0), (1.0, 0.8333), (1.0, 1.2503)])
def test_agreement_just_past_tolerance_fails(hand, simulated):
    with pytest.raises(probes.SimulationError):
        probes.agree(hand, simulated)


@pytest.mark.parametrize("hand, simulated", [(1.1998, 1.0), (0.8002, 1.0)])
def test_agreement_just_inside_tolerance_passes(hand, simulated):
    probes.agree(hand, simulated)


def test_nominal_coupling_is_two_thirds():
    assert sizing.coupling(sizing.CTIMER_PF) == pytest.approx(2 / 3)


def test_clamp_carries_the_hbm_peak_at_its_hand_bias():
    size = sizing.clamp()
    carried = sizing.clamp_current(size, size.vds, size.vgs)
    assert carried >= sizing.HBM_PEAK_A * sizing.MODEL_MARGIN
    assert size.width_um * sizing.drain_current_per_um(size.vgs, 85.0, "ss") > carried


def test_clamp_is_the_smallest_that_carries_the_target():
    size = sizing.clamp()
    smaller = dataclasses.replace(size, fingers_per_row=size.fingers_per_row - 2)
    assert sizing.clamp_current(smaller, size.vds, size.vgs) < sizing.HBM_PEAK_A * sizing.MODEL_MARGIN


def test_source_resistance_lowers_the_current():
    # I = W f(Vg - I Rs): with Rs the current sits below W f(Vg) and above W f(Vg - W f(Vg) Rs)
    size = sizing.clamp()
    path = sizing.clamp_path(size)
    source = path.source_contact_ohms + path.source_metal_ohms + sizing.SOURCE_WIRING_OHMS
    ideal = size.width_um * sizing.drain_current_per_um(size.vgs, 85.0, "ss")
    floor = size.width_um * sizing.drain_current_per_um(size.vgs - ideal * source, 85.0, "ss")
    assert floor < sizing.clamp_current(size, size.vds, size.vgs) < ideal


def test_clamp_out_of_saturation_is_refused():
    size = sizing.clamp()
    with pytest.raises(sizing.SizingError):
        sizing.clamp_current(size, 0.3, size.vgs)


def test_hand_current_hand_check():
    # vsat Cox Vov^2 / (Vov + Ec L) at 27 C, tt, Vgs 1.6 V, worked with a calculator
    cox = 3.9 * 8.854e-12 / 4.15e-9
    overdrive = 1.6 - 0.45
    field_length = 2 * 8.0e4 / 0.025 * 0.18e-6
    expected = 8.0e4 * cox * overdrive ** 2 / (overdrive + field_length) * 1e-6
    assert sizing.drain_current_per_um(1.6, 27.0, "tt") == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(3.825e-4, rel=0.01)


def test_slow_hot_corner_gives_less_current():
    assert sizing.drain_current_per_um(1.6, 85.0, "ss") < sizing.drain_current_per_um(1.6, 27.0, "tt")
    assert sizing.drain_current_per_um(1.6, 27.0, "ff") > sizing.drain_current_per_um(1.6, 27.0, "tt")


def test_unknown_process_is_refused():
    with pytest.raises(ValueError):
        sizing.drain_current_per_um(1.6, 27.0, "nokit")


def test_finger_strips_carry_their_current():
    size = sizing.clamp()
    strip_width_um = 0.26
    assert size.strip_current_a <= strip_width_um * sizing.metal_capacity_a_per_um("m1")


def test_gate_delay_matches_ladder():
    hand, simulated, ratio = probes.compare_gate()
    assert 0.9 <= ratio <= 1.1
    assert hand < 0.1 * 2e-9


def test_gate_delay_of_a_single_fed_bar_is_caught():
    # a bar fed from one end has four times the delay at its far end
    path = sizing.clamp_path(sizing.clamp())
    with pytest.raises(probes.SimulationError):
        probes.agree(path.gate_tau_ns * 4e-9, probes.simulate_gate(path.bar_ohms, path.row_gate_pf * 1e-12))


def test_strip_contacts_fit_the_strip():
    size = sizing.clamp()
    path = sizing.clamp_path(size)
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
    return probes.compare_extracted()


def test_extracted_clamp_matches_hand_current(extracted):
    hand, simulated, device_only, ratio = extracted
    assert 0.8 <= ratio <= 1.2


def test_extracted_clamp_carries_the_hbm_peak(extracted):
    hand, simulated, device_only, ratio = extracted
    assert simulated >= sizing.HBM_PEAK_A
    assert simulated < device_only


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        probes.extracted_current(tmp_path / "gp_clamp_fet.spice")


def test_no_fitting_size_fails(monkeypatch):
    monkeypatch.setattr(sizing, "SLOT_WIDTH_NM", 2 * sizing.ARRAY_MARGIN_NM + 900)
    with pytest.raises(sizing.SizingError):
        sizing.clamp()
