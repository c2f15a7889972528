import math
from pathlib import Path

import pytest

from gasketpad import benches, probes, rewrite

CASES = Path(__file__).parent / "cases"
PAIR = CASES / "diode_pair.spice"

# reverse leakage of the pair at 0.9 V from the kit's js and jsw at tt:
# Dn 2.75e-15 x 20 + 6e-16 x 60 = 9.1e-14 A into PAD's diode to VSS, less Dp
# 2.1483e-17 x 40 + 8.04e-16 x 90 = 7.32e-14 A out of VDD into PAD
HAND_PAD_A = 9.1e-14 - 7.32e-14


def test_rewrite_sets_rs_int_on_every_kit_diode():
    text, count = rewrite.rs_int_zero(PAIR.read_text())
    assert count == 2
    diodes = [line for line in text.splitlines() if "sky130_fd_pr__diode" in line]
    assert all(line.endswith(" rs_int=0") for line in diodes)


def test_rewrite_joins_continuation_lines():
    text, count = rewrite.rs_int_zero("X0 a b\n+ sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4\n")
    assert count == 1
    assert text.strip() == "X0 a b sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int=0"


def test_rewrite_of_a_netlist_without_diodes_fails():
    with pytest.raises(benches.BenchError, match="no kit diode"):
        rewrite.rs_int_zero("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_rewrite_of_a_diode_with_rs_int_fails():
    with pytest.raises(benches.BenchError, match="already"):
        rewrite.rs_int_zero("X0 a b sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4 rs_int=1\n")


def test_rewritten_pair_leaks_as_its_junctions():
    pad_a = probes.diode_leak_a(PAIR, rewritten=True)
    assert 0.5 * HAND_PAD_A < pad_a < 2 * HAND_PAD_A


def test_unrewritten_pair_loses_its_leakage_to_rounding():
    pad_a = probes.diode_leak_a(PAIR, rewritten=False)
    assert not 0.5 * HAND_PAD_A < pad_a < 2 * HAND_PAD_A


def test_missing_signoff_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["benches", "padcap"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert benches.main(["benches", "nobench"]) == 2


@pytest.fixture
def bench_run(monkeypatch, tmp_path):
    """A bench whose deck returns the given figures without ngspice, and the names it asked for."""
    asked = []

    def answer(values):
        monkeypatch.setattr(benches, "prepared",
                            lambda folder, netlist_path: (tmp_path / "netlist.spice", "gp_ain"))
        monkeypatch.setattr(benches, "run_deck",
                            lambda text, folder, *figures: asked.extend(figures) or values)
        return asked
    return answer


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 1.0, 2.0), (2.0, 1.0, 3.0)])
def test_pad_capacitance_is_the_largest_of_the_three_biases(bench_run, tmp_path, values):
    asked = bench_run(values)
    figures = benches.padcap("header.spice", "netlist.spice", 1.8, tmp_path)
    assert asked == ["cap_vss", "cap_half", "cap_vdd"]
    assert figures == {"pad_cap_ff": 3.0, "pad_cap_vss_ff": values[0],
                       "pad_cap_half_ff": values[1], "pad_cap_vdd_ff": values[2]}


@pytest.mark.parametrize("stop", [9.98e9, math.nan])
def test_bandwidth_sweep_stopped_short_is_refused(bench_run, tmp_path, stop):
    bench_run((250.0, stop))
    with pytest.raises(probes.SimulationError, match="the AC sweep stopped at"):
        benches.bw("header.spice", "netlist.spice", 1.8, tmp_path)


def test_bandwidth_sweep_at_its_stop_is_accepted(bench_run, tmp_path):
    asked = bench_run((250.0, 9.99e9))
    assert benches.bw("header.spice", "netlist.spice", 1.8, tmp_path) == {"bw_mhz": 250.0}
    assert asked == ["bw_mhz", "stop_hz"]
