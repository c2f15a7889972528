import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gasketpad import benches, clamp_sizing, hbm, netlist, ngspice, pad_sizing, probes, rewrite, slot_budget, tech

CASES = Path(__file__).parent / "cases"
BENCH_FIGURES = hbm.bench_figures
ROUND_OHM_UM = {"p": 60.0, "n": 40.0}
SLOT = ".subckt cell PAD CORE VDD VSS\n"
WELL = "X0 PAD VDD__label1xt5 sky130_fd_pr__diode_pd2nw_05v5"


def waves(pad, current=None, stop_s=hbm.STOP_S):
    """Hand-built waveforms, evenly spaced up to the stop time."""
    count = len(pad)
    times = [stop_s * index / (count - 1) for index in range(count)]
    current = current or [0.0] * count
    return {"time": times, "v(pad)": pad, "v(vdd)": pad, "v(core)": pad, "v(vss)": pad,
            "i(lhbm)": current}


# numbers
def test_spice_numbers_take_scale_suffixes():
    assert rewrite.spice_number("2n") == pytest.approx(2e-9)
    assert rewrite.spice_number("10K") == pytest.approx(1e4)
    assert rewrite.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert rewrite.spice_number("100m") == pytest.approx(0.1)
    assert rewrite.spice_number("1.30573") == 1.30573
    assert rewrite.spice_number("3.10884e+07") == 3.10884e7


@pytest.mark.parametrize("text", ["1x", "", "k", "2ns", "1e3.5"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(benches.BenchError, match="unparsed value"):
        rewrite.spice_number(text)


# diodes: rs_int=0, and each well joined to its port through its series resistance
def test_diode_rewrite_of_the_case_netlist():
    text, count = rewrite.rewritten((CASES / "hbm_diodes.spice").read_text(), ROUND_OHM_UM)
    assert count == 3
    assert text == (CASES / "hbm_diodes_expected.spice").read_text()


def test_diode_rewrite_takes_its_figures_from_sizing():
    text, _ = hbm.prepared(f"{SLOT}{WELL} area=12 perim=14\n.ends cell\n")
    expected = slot_budget.diode_series_ohm_um()["p"] / 8
    assert f"Rhbm_X0 VDD__label1xt5 VDD {expected:.6g}" in text.splitlines()


def test_tap_edge_is_the_two_long_sides():
    assert rewrite.tap_edge_um(12.7, 22.54) == pytest.approx(20.0)
    assert rewrite.tap_edge_um(0.49, 2.8) == pytest.approx(1.4)


@pytest.mark.parametrize("area, perim", [(math.nan, 22.54), (12.7, math.nan)])
def test_tap_edge_of_a_nan_geometry_fails(area, perim):
    with pytest.raises(benches.BenchError, match="no rectangle"):
        rewrite.tap_edge_um(area, perim)


@pytest.mark.parametrize("parameters, message", [
    ("perim=14", "no readable area"),
    ("area=12", "no readable perim"),
    ("area=1.2x perim=14", "no readable area"),
    ("area= perim=14", "no readable area"),
    ("area=12u perim=14", "no readable area"),
    ("area=10 perim=10", "no rectangle"),
    ("area=12 perim=14 rs_int=1", "already sets rs_int"),
])
def test_diode_rewrite_of_an_unreadable_diode_fails(parameters, message):
    with pytest.raises(benches.BenchError, match=message):
        rewrite.rewritten(f"{SLOT}{WELL} {parameters}\n.ends cell\n", ROUND_OHM_UM)


def test_diode_rewrite_of_a_used_name_fails():
    with pytest.raises(benches.BenchError, match="already uses the name Rhbm_X0"):
        rewrite.rewritten(f"{SLOT}{WELL} area=12 perim=14\nRhbm_X0 PAD VSS 1\n.ends cell\n",
                      ROUND_OHM_UM)


def test_diode_well_off_every_port_fails():
    with pytest.raises(benches.BenchError, match="not on a port's net"):
        rewrite.rewritten(f"{SLOT}X0 PAD NWELL__label4xt1 {rewrite.P_DIODE} area=12 perim=14\n"
                      ".ends cell\n", ROUND_OHM_UM)


def test_diode_rewrite_without_a_subcircuit_fails():
    with pytest.raises(benches.BenchError, match="one .subckt"):
        rewrite.rewritten(f"{WELL} area=12 perim=14\n", ROUND_OHM_UM)


# reduction, at the case netlist's ratio of 1e-4; the bench's own ratio is held in test_reduction
CASE_RATIO = 1e-4


def test_reduction_of_the_case_netlist():
    text, dropped, total = rewrite.reduced((CASES / "hbm_reduce.spice").read_text(), CASE_RATIO)
    assert (dropped, total) == (2, 9)
    assert text == (CASES / "hbm_reduce_expected.spice").read_text()


def test_resistor_exactly_at_the_ratio_is_kept():
    text, dropped, _ = rewrite.reduced("R1 a b 1\nR2 a b 9999\n", CASE_RATIO)
    assert dropped == 0


def test_resistor_just_under_the_ratio_is_dropped():
    text, dropped, _ = rewrite.reduced("R1 a b 1\nR2 a b 10000\n", CASE_RATIO)
    assert dropped == 1
    assert text == "R1 a b 1\n"


def test_resistor_under_the_ratio_at_one_node_only_is_kept():
    text, dropped, _ = rewrite.reduced("R1 a b 1\nR2 a c 1meg\n", CASE_RATIO)
    assert dropped == 0


@pytest.mark.parametrize("line", ["R2 a b 1x", "R2 a b", "R2 a b 0", "R2 a b 10 tc1=0.01"])
def test_garbled_resistor_line_fails(line):
    with pytest.raises(benches.BenchError):
        rewrite.reduced(f"R1 a b 1\n{line}\n")


# figures
def test_case_run_gives_its_figures():
    points = ngspice.parse((CASES / "hbm_run_log.txt").read_text(), "points")
    figures = hbm.figures(ngspice.waveforms(CASES / "hbm_run.dat", points))
    assert figures == {"pad_peak_v": 10.3035761, "vdd_peak_v": 2.17412302,
                       "core_peak_v": 4.71804152, "end_ratio": 1.80001628 / 10.3035761}


def test_case_run_with_a_failure_line_fails():
    with pytest.raises(probes.SimulationError, match="Timestep too small"):
        ngspice.parse((CASES / "hbm_timestep_log.txt").read_text(), "points")


def test_run_that_stopped_short_is_refused():
    with pytest.raises(probes.SimulationError, match="stopped at"):
        hbm.figures(ngspice.waveforms(CASES / "hbm_stopped_short.dat"))


def test_nan_last_time_is_refused():
    run = waves([0.0, 1.0, 0.5])
    run["time"][-1] = math.nan
    with pytest.raises(probes.SimulationError, match="stopped at nan"):
        hbm.figures(run)


def test_last_time_within_the_tolerance_is_accepted():
    stop_s = hbm.STOP_S * (1 - 0.9 * hbm.STOP_TOLERANCE)
    assert hbm.figures(waves([0.0, 1.0, 0.5], stop_s=stop_s))["end_ratio"] == 0.5


def test_zap_current_just_above_the_limit_is_refused():
    with pytest.raises(probes.SimulationError, match="still carries 1.0001 mA"):
        hbm.figures(ngspice.waveforms(CASES / "hbm_zap_above.dat"))


def test_zap_current_just_below_the_limit_is_accepted():
    assert hbm.figures(ngspice.waveforms(CASES / "hbm_zap_below.dat"))["pad_peak_v"] > 0


def test_negative_zap_current_above_the_limit_is_refused():
    with pytest.raises(probes.SimulationError, match="still carries"):
        hbm.figures(waves([0.0, 1.0, 0.5], [0.0, 1.0, -1.0001e-3]))


@pytest.mark.parametrize("bench", ["hbm_pd", "hbm_rail"])
def test_other_zaps_refuse_a_run_that_stopped_short(bench):
    with pytest.raises(probes.SimulationError, match="stopped at"):
        hbm.figures(waves([0.0, 1.0, 0.5], stop_s=0.9 * hbm.STOP_S), bench=bench)


@pytest.mark.parametrize("bench", ["hbm_pd", "hbm_rail"])
@pytest.mark.parametrize("end_a", [1.0001e-3, -1.0001e-3])
def test_other_zaps_refuse_a_current_just_above_the_limit(bench, end_a):
    with pytest.raises(probes.SimulationError, match="still carries"):
        hbm.figures(waves([0.0, 1.0, 0.5], [0.0, 1.0, end_a]), bench=bench)


@pytest.mark.parametrize("bench", ["hbm_pd", "hbm_rail"])
def test_other_zaps_accept_a_current_just_below_the_limit(bench):
    assert hbm.figures(waves([0.0, 1.0, 0.5], [0.0, 1.0, 0.9999e-3]), bench=bench)["end_ratio"] == 0.5


@pytest.mark.parametrize("bench, missing", [("hbm_pd", "v(vss)"), ("hbm_rail", "v(vdd)")])
def test_other_zaps_without_their_node_fail(bench, missing):
    run = waves([0.0, 1.0, 0.5])
    del run[missing]
    with pytest.raises(probes.SimulationError, match=f"no {re.escape(missing)}"):
        hbm.figures(run, bench=bench)


def test_unknown_zap_fails():
    with pytest.raises(benches.BenchError, match="no HBM bench 'nokit_zap'"):
        hbm.figures(waves([0.0, 1.0, 0.5]), bench="nokit_zap")


# figures of the zap from PAD to VDD: VDD is the reference, VSS floats
def test_rail_peak_takes_a_larger_negative_swing():
    # VDD - VSS goes to -0.4 V, then to +0.1 V
    assert hbm.rail_peak_v([0.0] * 4, [0.0, 0.4, -0.1, 0.0]) == pytest.approx(0.4)


def test_rail_peak_takes_a_larger_positive_swing():
    # VDD - VSS goes to -0.1 V, then to +0.4 V
    assert hbm.rail_peak_v([0.0] * 4, [0.0, 0.1, -0.4, 0.0]) == pytest.approx(0.4)


def test_rail_peak_of_two_moving_rails():
    assert hbm.rail_peak_v([1.0, 2.0, 1.5], [0.5, 2.5, 0.0]) == pytest.approx(1.5)
    assert hbm.rail_peak_v([0.5, 2.5, 0.0], [1.0, 2.0, 1.5]) == pytest.approx(1.5)


@pytest.mark.parametrize("vdd, vss", [([], []), ([0.0, 1.0], [0.0])])
def test_rail_peak_of_unequal_or_empty_waveforms_fails(vdd, vss):
    with pytest.raises(probes.SimulationError, match="points"):
        hbm.rail_peak_v(vdd, vss)


@pytest.mark.parametrize("vss", [[0.0, 0.3, -0.1], [0.0, 0.1, -0.3]])
def test_pad_to_vdd_zap_figures(vss):
    run = waves([0.0, 3.0, 0.6])
    run["v(vss)"] = vss
    figures = hbm.figures(run, bench="hbm_pd")
    assert set(figures) == {"pad_peak_v", "rail_peak_v", "end_ratio"}
    assert figures["pad_peak_v"] == 3.0
    assert figures["rail_peak_v"] == pytest.approx(0.3)
    assert figures["end_ratio"] == pytest.approx(0.2)


def test_rail_zap_figures_are_of_vdd():
    run = waves([0.0, 9.0, 9.0])
    run["v(vdd)"] = [0.0, 2.0, 0.5]
    assert hbm.figures(run, bench="hbm_rail") == {"vdd_peak_v": 2.0, "end_ratio": 0.25}


# figures of the negative zaps: the magnitude of PAD below VSS (hbm_ns) or below VDD (hbm_nd)
@pytest.mark.parametrize("pad, peak_v, ratio", [
    ([0.0, -3.0, 1.0, -0.6], 3.0, 0.2),
    ([0.0, 1.0, -3.0, -0.6], 3.0, 0.2),
    ([0.0, -1.0, 3.0, -0.5], 1.0, 0.5),
])
@pytest.mark.parametrize("bench", ["hbm_ns", "hbm_nd"])
def test_negative_zap_figures_read_pad_below_its_reference(bench, pad, peak_v, ratio):
    figures = hbm.figures(waves(pad), bench=bench)
    assert figures["pad_peak_v"] == pytest.approx(peak_v)
    assert figures["end_ratio"] == pytest.approx(ratio)


@pytest.mark.parametrize("pad", [[0.0, -2.0, -3.0], [0.0, -3.0, -2.0, -3.0]])
def test_negative_zap_still_falling_ends_at_one(pad):
    assert hbm.figures(waves(pad), bench="hbm_ns")["end_ratio"] == 1.0


@pytest.mark.parametrize("bench", ["hbm_ns", "hbm_nd"])
def test_negative_zap_that_never_goes_below_fails(bench):
    with pytest.raises(probes.SimulationError, match="no positive peak"):
        hbm.figures(waves([0.0, 2.0, 1.0]), bench=bench)


@pytest.mark.parametrize("vss", [[0.0, 0.3, -0.1], [0.0, 0.1, -0.3]])
def test_pad_below_vdd_zap_reads_the_rail_both_ways(vss):
    run = waves([0.0, -3.0, -0.6])
    run["v(vss)"] = vss
    figures = hbm.figures(run, bench="hbm_nd")
    assert set(figures) == {"pad_peak_v", "rail_peak_v", "end_ratio"}
    assert figures["rail_peak_v"] == pytest.approx(0.3)


def test_pad_below_vss_zap_prints_its_two_figures():
    assert set(hbm.figures(waves([0.0, -3.0, -0.6]), bench="hbm_ns")) == {"pad_peak_v", "end_ratio"}


@pytest.mark.parametrize("bench", ["hbm_ns", "hbm_nd"])
def test_negative_zaps_refuse_a_run_that_stopped_short(bench):
    with pytest.raises(probes.SimulationError, match="stopped at"):
        hbm.figures(waves([0.0, -1.0, -0.5], stop_s=0.9 * hbm.STOP_S), bench=bench)


@pytest.mark.parametrize("bench", ["hbm_ns", "hbm_nd"])
@pytest.mark.parametrize("end_a", [1.0001e-3, -1.0001e-3])
def test_negative_zaps_refuse_a_current_just_above_the_limit(bench, end_a):
    with pytest.raises(probes.SimulationError, match="still carries"):
        hbm.figures(waves([0.0, -1.0, -0.5], [0.0, -1.0, end_a]), bench=bench)


@pytest.mark.parametrize("bench", ["hbm_ns", "hbm_nd"])
@pytest.mark.parametrize("end_a", [0.9999e-3, -0.9999e-3])
def test_negative_zaps_accept_a_current_just_below_the_limit(bench, end_a):
    figures = hbm.figures(waves([0.0, -1.0, -0.5], [0.0, -1.0, end_a]), bench=bench)
    assert figures["end_ratio"] == 0.5


@pytest.mark.parametrize("bench, missing", [("hbm_ns", "v(pad)"), ("hbm_ns", "v(vdd)"),
                                            ("hbm_nd", "v(pad)"), ("hbm_nd", "v(vss)")])
def test_negative_zaps_without_their_node_fail(bench, missing):
    run = waves([0.0, -1.0, -0.5])
    del run[missing]
    with pytest.raises(probes.SimulationError, match=f"no {re.escape(missing)}"):
        hbm.figures(run, bench=bench)


def test_end_ratio_of_a_waveform_still_climbing_is_one():
    assert hbm.end_ratio([0.0, 1.0, 2.0, 3.0]) == 1.0


def test_end_ratio_of_a_decaying_waveform():
    assert hbm.end_ratio([0.0, 8.0, 4.0, 2.0]) == 0.25


@pytest.mark.parametrize("values", [[0.0, -1.0, -2.0], [math.nan]])
def test_end_ratio_without_a_positive_peak_fails(values):
    with pytest.raises(probes.SimulationError, match="no positive peak"):
        hbm.end_ratio(values)


@pytest.mark.parametrize("values", [[1.0, 9.0, 2.0, 3.0], [3.0, 2.0, 1.0, 9.0], [9.0, 1.0, 2.0, 3.0]])
def test_peak_is_the_greatest_value_wherever_it_falls(values):
    assert hbm.peak(values) == 9.0


def test_peaks_of_each_node_are_their_own():
    run = waves([0.0, 5.0, 1.0])
    run["v(vdd)"] = [0.0, 1.0, 2.0]
    run["v(core)"] = [3.0, 1.0, 0.0]
    figures = hbm.figures(run)
    assert (figures["pad_peak_v"], figures["vdd_peak_v"], figures["core_peak_v"]) == (5.0, 2.0, 3.0)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(probes.SimulationError, match="no waveform file"):
        ngspice.waveforms(tmp_path / hbm.WAVEFORMS)


def test_empty_waveform_file_fails(tmp_path):
    (tmp_path / hbm.WAVEFORMS).write_text("")
    with pytest.raises(probes.SimulationError, match="empty"):
        ngspice.waveforms(tmp_path / hbm.WAVEFORMS)


def test_waveform_file_without_time_points_fails(tmp_path):
    (tmp_path / hbm.WAVEFORMS).write_text((CASES / "hbm_run.dat").read_text().splitlines()[0])
    with pytest.raises(probes.SimulationError, match="no time point"):
        ngspice.waveforms(tmp_path / hbm.WAVEFORMS)


def test_garbled_waveform_line_fails():
    with pytest.raises(probes.SimulationError, match="unparsed waveform line"):
        ngspice.waveforms(CASES / "hbm_garbled.dat")


def test_non_finite_waveform_value_fails():
    with pytest.raises(probes.SimulationError, match="unparsed waveform line"):
        ngspice.waveforms(CASES / "hbm_nan.dat")


def test_waveform_file_shorter_than_the_run_fails():
    points = ngspice.parse((CASES / "hbm_run_log.txt").read_text(), "points")
    with pytest.raises(probes.SimulationError, match="time points"):
        ngspice.waveforms(CASES / "hbm_row_missing.dat", points)


# deck and command line
NOTES = {"diodes": 2, "dropped": 0, "resistors": 4, "ratio": "0.001", "ron_scale": "1",
         "fingers": 8, "instances": 2, "model": rewrite.CLAMP_FET,
         "ohm_um": {"p": "68.46", "n": "35.43"}}


@pytest.mark.parametrize("bench, lines", [
    ("hbm_ps", ["Xdut pad core vdd 0 gp_ain_top", "Rvdd vdd 0 1g", "Ccore core 0 1p",
                "Lhbm coil pad "]),
    ("hbm_pd", ["Xdut pad core 0 vss gp_ain_top", "Rvss vss 0 1g", "Ccore core vss 1p",
                "Lhbm coil pad "]),
    ("hbm_rail", ["Xdut pad core vdd 0 gp_ain_top", "Rpad pad 0 1g", "Ccore core 0 1p",
                  "Lhbm coil vdd "]),
    ("hbm_ns", ["Xdut pad core vdd 0 gp_ain_top", "Rvdd vdd 0 1g", "Ccore core 0 1p",
                "Lhbm coil pad ", "Vhbm step 0 pwl(0 0 1e-10 -2000)"]),
    ("hbm_nd", ["Xdut pad core 0 vss gp_ain_top", "Rvss vss 0 1g", "Ccore core vss 1p",
                "Lhbm coil pad ", "Vhbm step 0 pwl(0 0 1e-10 -2000)"]),
])
def test_deck_of_each_zap(bench, lines):
    text = hbm.deck(2e-9, 2.0, "header.spice", Path("netlist.spice"),
                    NOTES, bench)
    for line in lines:
        assert any(deck_line.startswith(line) for deck_line in text.splitlines()), line
    saved = " ".join(hbm.MODES[bench].saved)
    assert f"wrdata {hbm.WAVEFORMS} {saved} i(lhbm)" in text


def test_deck_has_no_initial_condition():
    text = hbm.deck(2e-9, 2.0, "header.spice", Path("netlist.spice"), NOTES)
    assert "uic" not in text and ".ic" not in text
    assert "Xdut pad core vdd 0 gp_ain_top" in text
    assert "set num_threads=1" in text


@pytest.mark.parametrize("rise_s, kv", [(0.0, 2.0), (2e-9, -2.0), (math.nan, 2.0)])
def test_deck_of_a_non_zap_fails(rise_s, kv):
    with pytest.raises(benches.BenchError, match="not a zap"):
        hbm.deck(rise_s, kv)


def test_command_line_failure_is_reported_without_a_traceback(tmp_path):
    case = tmp_path / "cell.spice"
    case.write_text(f".subckt gp_ain_top PAD CORE VDD VSS\n{WELL} perim=14\n.ends\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(case), SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
                       SIGNOFF_HBM_RISE="2n")
    done = subprocess.run([sys.executable, "-m", "gasketpad.benches", "hbm_ps"], cwd=netlist.ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("hbm_ps: diode X0 has no readable area")


def test_missing_rise_fails(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_HBM_RISE", raising=False)
    assert benches.main(["benches", "hbm_ps"]) == 1
    assert "SIGNOFF_HBM_RISE is not set" in capsys.readouterr().err


@pytest.fixture
def signoff_environment(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HBM_RISE", "2n")
    monkeypatch.delenv("SIGNOFF_HBM_KV", raising=False)
    monkeypatch.delenv("SIGNOFF_DIODE_RON_SCALE", raising=False)
    calls = []
    monkeypatch.setattr(hbm, "bench_figures",
                        lambda *values: calls.append(values) or {"pad_peak_v": 1.0})
    return monkeypatch, calls


@pytest.mark.parametrize("bench", list(hbm.MODES))
def test_rise_and_default_voltage_reach_the_bench(signoff_environment, capsys, bench):
    _, calls = signoff_environment
    assert benches.main(["benches", bench]) == 0
    assert calls[0][0] == bench
    assert calls[0][4:] == (pytest.approx(2e-9), clamp_sizing.HBM_KV, 1.0)
    assert capsys.readouterr().out == "pad_peak_v = 1\n"


def test_stretch_voltage_reaches_the_bench(signoff_environment):
    monkeypatch, calls = signoff_environment
    monkeypatch.setenv("SIGNOFF_HBM_KV", "4.0")
    assert benches.main(["benches", "hbm_ps"]) == 0
    assert calls[0][5] == 4.0


@pytest.mark.parametrize("bench", list(hbm.MODES))
def test_on_resistance_scale_reaches_the_bench(signoff_environment, bench):
    monkeypatch, calls = signoff_environment
    monkeypatch.setenv("SIGNOFF_DIODE_RON_SCALE", "2.0")
    assert benches.main(["benches", bench]) == 0
    assert calls[0][6] == 2.0


@pytest.mark.parametrize("name, value", [("SIGNOFF_HBM_KV", "4kV"), ("SIGNOFF_HBM_RISE", "2ns"),
                                         ("SIGNOFF_DIODE_RON_SCALE", "2x")])
def test_garbled_hbm_setting_fails(signoff_environment, capsys, name, value):
    monkeypatch, calls = signoff_environment
    monkeypatch.setenv(name, value)
    assert benches.main(["benches", "hbm_ps"]) == 1
    assert not calls
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("scale", [0.0, -1.0, math.nan, math.inf])
def test_on_resistance_scale_that_is_no_positive_number_fails(tmp_path, scale):
    with pytest.raises(benches.BenchError, match="not a positive number"):
        hbm.bench_figures("hbm_ps", tmp_path / "header.spice", tmp_path / "netlist.spice",
                          tmp_path, 2e-9, ron_scale=scale)


@pytest.mark.parametrize("scale", ["0", "-2", "nan", "inf"])
def test_on_resistance_scale_that_is_no_positive_number_fails_at_the_command_line(
        signoff_environment, capsys, scale):
    monkeypatch, _ = signoff_environment
    monkeypatch.setattr(hbm, "bench_figures", BENCH_FIGURES)
    monkeypatch.setenv("SIGNOFF_DIODE_RON_SCALE", scale)
    assert benches.main(["benches", "hbm_ps"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not a positive number" in output.err


def test_on_resistance_scale_leaves_the_contacts_and_metal():
    # the scale adds one more on-resistance of each kind over the same edge
    once, twice = slot_budget.diode_series_ohm_um(), slot_budget.diode_series_ohm_um(ron_scale=2.0)
    for kind in ("p", "n"):
        assert twice[kind] - once[kind] == pytest.approx(pad_sizing.DIODE_ON_OHM_UM[kind], rel=1e-9)


# hand checks of the source
def test_window_at_2kv_is_the_floor():
    # 1.1 x 150 ns x ln(1.333 A / 1 mA) = 1.187 us, under the 1.2 us floor
    assert hbm.window_s(2.0) == 1.2e-6


def test_window_at_4kv_outlasts_the_source_decay():
    # 1.1 x 150 ns x ln(2.667 A / 1 mA) = 1.1 x 150 ns x 7.8886 = 1.3016 us
    assert hbm.window_s(4.0) == pytest.approx(1.3016e-6, rel=1e-4)


def test_inductance_for_the_2ns_rise():
    assert hbm.inductance(2e-9) == 2e-9 * clamp_sizing.HBM_OHMS / 2.2
    assert hbm.inductance(2e-9) == pytest.approx(1.364e-6, rel=1e-3)
    assert hbm.inductance(10e-9) == pytest.approx(6.82e-6, rel=1e-3)


def crossing(times, values, level):
    for index in range(1, len(values)):
        if values[index] >= level:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise AssertionError(f"never reaches {level}")


@pytest.fixture(scope="module")
def short_circuit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbm_short")
    run = hbm.zap(hbm.deck(2e-9, clamp_sizing.HBM_KV), folder)
    return run["time"], run["i(lhbm)"]


def test_source_into_a_short_rises_in_2ns(short_circuit):
    times, current = short_circuit
    top = max(current)
    rise_s = crossing(times, current, 0.9 * top) - crossing(times, current, 0.1 * top)
    assert rise_s == pytest.approx(2e-9, rel=0.10)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the 100 pF loses about 2.5 % of its voltage while the current rises, so the "
    "series RLC peaks at 1.300 A, not 1.333 A"))
def test_source_into_a_short_peaks_at_the_full_voltage_over_1500_ohm(short_circuit):
    _, current = short_circuit
    assert max(current) == pytest.approx(clamp_sizing.HBM_KV * 1e3 / clamp_sizing.HBM_OHMS, rel=0.02)


# the short-circuit peak current band of the human-body-model test standard at 2 kV
SHORT_PEAK_BAND_A = (1.20, 1.48)


def test_source_into_a_short_peaks_within_the_standard_band(short_circuit):
    _, current = short_circuit
    low, high = SHORT_PEAK_BAND_A
    assert low <= max(current) <= high


def test_source_into_a_short_peaks_as_the_series_rlc(short_circuit):
    # overdamped series RLC behind a step V: i = V / (L (s1 - s2)) (exp(s1 t) - exp(s2 t)),
    # greatest at t = ln(s2 / s1) / (s1 - s2)
    volts, ohms, farads = clamp_sizing.HBM_KV * 1e3, clamp_sizing.HBM_OHMS, hbm.HBM_FARADS
    henries = hbm.inductance(2e-9)
    root = math.sqrt(ohms ** 2 - 4 * henries / farads)
    s1, s2 = (-ohms + root) / (2 * henries), (-ohms - root) / (2 * henries)
    at = math.log(s2 / s1) / (s1 - s2)
    hand_a = volts / (henries * (s1 - s2)) * (math.exp(s1 * at) - math.exp(s2 * at))
    _, current = short_circuit
    assert max(current) == pytest.approx(hand_a, rel=0.01)


# one zap at ss and 85 C with the fitted and the doubled on-resistance
@pytest.fixture(scope="module")
def scaled_zaps(zap_runs):
    return [zap_runs[name][0] for name in ("hbm_ps_ss_hot", "hbm_ps_ss_hot_ron2x")]


def test_doubled_on_resistance_raises_pad_by_one_more_on_resistance_drop(scaled_zaps, budget):
    fitted, doubled = scaled_zaps
    assert (fitted["diode_ron_scale"], doubled["diode_ron_scale"]) == (1.0, 2.0)
    # Dp carries the zap, so PAD rises by the peak current times one more Dp on-resistance
    hand_v = budget.current_a * budget.on_ohms
    assert doubled["pad_peak_v"] - fitted["pad_peak_v"] == pytest.approx(hand_v, rel=0.1)


# the kit's n+ in p-well diode steps its charge at half its sidewall's junction potential
RAMP = """* one kit n+ in p-well diode ramped forward through 0.1 V
.lib {models} ss
.temp 85
Xd a 0 sky130_fd_pr__diode_pw2nd_05v5 area=5.9 perim=21.18 rs_int=0
Va a 0 pwl(0 0 1n 0.2)
.option method=gear reltol=2e-4
.control
set num_threads=1
echo "simulator mode ngbehavior $ngbehavior"
set wr_singlescale
set wr_vecnames
tran 1e-12 1n 0 1e-12
let diode_a = -i(va)
wrdata ramp.dat diode_a
let points = length(time)
print points
.endc
.end
"""


def test_kit_n_diode_steps_its_charge_where_the_negative_zaps_stopped(tmp_path):
    points = ngspice.run(RAMP.format(models=tech.model_library()), "points", folder=tmp_path,
                         name="ramp")
    run = ngspice.waveforms(tmp_path / "ramp.dat", points)
    volts = [time / 1e-9 * 0.2 for time in run["time"]]
    current = run["diode_a"]
    below = [value for volt, value in zip(volts, current) if 0.09 < volt < 0.099]
    above = [value for volt, value in zip(volts, current) if 0.1005 < volt < 0.11]
    spike = max(value for volt, value in zip(volts, current) if 0.099 <= volt <= 0.1005)
    # a smooth charge would carry the ramp's few uA through 0.1 V
    assert max(below) < 3e-6 and max(above) < 3e-6
    assert spike > 30 * max(below)
