import math

import pytest

from gasketpad import clamp_sizing, probes, tech
from gasketpad.cells import clamp
from wrong_coupling import halved_ctimer_coupling, swapped_gate_load


@pytest.fixture(scope="module")
def cell():
    return clamp.clamp_cell()


def test_ports_in_order(cell):
    assert [port.name for port in cell.layout.ports] == ["VDD", "VSS"]
    assert [name for name, _, _ in cell.layout.labels] == ["GATE"]


def test_drawn_ctimer_is_the_sized_one(cell):
    drawn = clamp.both_pf(cell.plates)
    assert clamp_sizing.CTIMER_PF <= drawn < clamp_sizing.CTIMER_PF * 1.01


def test_drawn_rtimer_is_the_sized_one(cell):
    timer = clamp_sizing.timer()
    assert cell.resistor.segments == timer.segments
    assert cell.resistor.segments * cell.resistor.segment_length_nm == timer.rtimer_length_nm
    assert cell.resistor.width_nm == clamp_sizing.RTIMER_WIDTH_NM


def test_cell_fits_the_slot(cell):
    box = cell.layout.bbox()
    assert box.x0 >= 0 and box.x1 <= clamp_sizing.SLOT_WIDTH_NM


def test_glitch_floor_is_the_timer_current():
    peak_a, gate_v, charge_c, last_ns = probes.glitch_probe()
    assert last_ns == pytest.approx(3.0)
    assert 0.1 < gate_v < 0.3
    probes.agree(probes.glitch_floor_a(gate_v), peak_a)


def test_glitch_floor_with_the_wrong_temperature_is_caught():
    # the resistor at 85 C instead of -40 C is 27 % low, so the floor is 37 % high
    peak_a, gate_v, _, _ = probes.glitch_probe()
    with pytest.raises(probes.SimulationError):
        probes.agree(probes.glitch_floor_a(gate_v, 85.0), peak_a)


@pytest.fixture(scope="module")
def timer_probe():
    return probes.probe_timer()


@pytest.mark.parametrize("name, tolerance", [("coupling", probes.COUPLING_TOLERANCE),
                                             ("timer_us", probes.TOLERANCE)])
def test_clamp_matches_its_hand_timer(timer_probe, name, tolerance):
    hand, simulated, ratio = probes.compare_timer(*timer_probe)[name]
    assert abs(ratio - 1) <= tolerance


@pytest.mark.parametrize("name, planted", [("gate_load", swapped_gate_load),
                                           ("coupling", halved_ctimer_coupling)])
def test_hand_coupling_with_the_sides_swapped_or_ctimer_halved_is_caught(timer_probe, monkeypatch,
                                                                         name, planted):
    # the drawn clamp, not one sized with the planted formula
    size = clamp_sizing.clamp()
    monkeypatch.setattr(clamp_sizing, "clamp", lambda: size)
    monkeypatch.setattr(clamp_sizing, name, planted)
    hand = clamp_sizing.coupling(clamp_sizing.CTIMER_PF, size.width_um, size.finger_l_nm)
    with pytest.raises(probes.SimulationError, match=f"hand {hand:.4e} and simulated"):
        probes.compare_timer(*timer_probe)


def test_missing_extracted_clamp_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make extract"):
        probes.probe_timer(tmp_path / "gp_clamp.spice")


@pytest.mark.parametrize("share, fails", [(1.2e-3, True), (0.8e-3, False), (math.nan, True)])
def test_timer_run_that_stopped_short_is_refused(tmp_path, monkeypatch, share, fails):
    netlist = tmp_path / "gp_clamp.spice"
    netlist.write_text("")
    last_us = 3 * clamp_sizing.timer().constant_us["nom"] * (1 - share)
    monkeypatch.setattr(probes, "run", lambda text, *figures: (0.84, 1.5, last_us))
    if fails:
        with pytest.raises(probes.SimulationError, match="the transient stopped at"):
            probes.probe_timer(netlist)
    else:
        assert probes.probe_timer(netlist) == (0.84, 1.5)
