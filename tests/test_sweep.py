import math
import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from gasketpad import clamp_sizing, sweep
from gasketpad.magic import Rect
from gasketpad.primitives import mim_array, poly_resistor

CASES = Path(__file__).parent / "cases"
TT = sweep.Corner("tt", "tt", 1.8, 27.0)
# the two points of the logs in tests/cases, at 60 kOhm and 9 pF and at 120 kOhm and 15 pF
TWO = [{"rlen": 19.02, "cside": 66.93}, {"rlen": 38.04, "cside": 86.455}]


@pytest.fixture(scope="module")
def study():
    return sweep.glitch_study()


def fake_ngspice(folder, case, code=0):
    """PATH led by an ngspice that puts a stored log where the runner asks, and exits with code."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncp '{case}' \"$3\"\nexit {code}\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_good_log_is_read(study, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", CASES / "sweep_good.txt"))
    results = sweep.sweep(study, [TT], TWO)
    assert [result.figures for result in results] == [
        {"clamp_peak_a": 3.266467e-06, "glitch_charge_c": 2.970325e-15,
         "drain_peak_a": 8.358824e-07},
        {"clamp_peak_a": 2.520443e-06, "glitch_charge_c": 2.129099e-15,
         "drain_peak_a": 9.637080e-07}]
    assert [result.point for result in results] == TWO


def test_figures_are_read_as_on_the_bench(study):
    peak, charge, drain = study.measures
    assert study.vectors == (("supply_a", "-i(vdd)"),)
    assert (peak.name, peak.kind, peak.expression) == ("clamp_peak_a", "max", "supply_a")
    assert (charge.name, charge.kind, charge.expression) == ("glitch_charge_c", "integ", "supply_a")
    assert (drain.name, drain.kind, drain.expression) == ("drain_peak_a", "max", "i(vclamp)")
    assert (peak.start, peak.end) == pytest.approx((1.2e-9, 1.6e-9), rel=1e-9)
    assert (drain.start, drain.end) == (peak.start, peak.end)
    assert (charge.start, charge.end) == pytest.approx((0.4e-9, 3e-9), rel=1e-9)
    assert (study.stop, study.step, study.max_step) == (3e-9, 10e-12, 20e-12)
    text = sweep.deck(study, TT, TWO)
    assert ("Vdd vdd 0 pwl(0 {supply} 5e-10 {supply} 6e-10 {supply+glitch} 1.6e-09 "
            "{supply+glitch} 1.7e-09 {supply})") in text
    assert "let supply_a = -i(vdd)" in text
    assert "XR1 gate 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={rlen}" in text


def test_point_labels_come_from_the_primitives():
    assert sweep.rtimer_kohm(TWO[0]) == poly_resistor.ohms("xhigh", 690, 19020) / 1e3
    assert sweep.point_pf(TWO[1]) == mim_array.plate_pf(Rect(0, 0, 86455, 86455))


def test_points_lie_on_the_grid_nearest_their_targets():
    points = sweep.glitch_points()
    assert len(points) == 16
    for point in points:
        for name, value, targets in (("rlen", sweep.rtimer_ohms, sweep.RTIMER_POINTS_KOHM),
                                     ("cside", sweep.ctimer_pf, sweep.CTIMER_POINTS_PF)):
            length = sweep.nanometres(point[name])
            assert length % 5 == 0
            scale = 1e3 if name == "rlen" else 1.0
            target = min(targets, key=lambda target: abs(value(length) - target * scale)) * scale
            assert all(abs(value(length) - target) <= abs(value(other) - target)
                       for other in (length - 5, length + 5))


def test_design_point_is_the_sized_timer():
    timer = clamp_sizing.timer()
    design = sweep.design_point(timer)
    assert design["rlen"] * 1000 == timer.rtimer_length_nm == 14310
    assert design["cside"] == 126.34
    assert sweep.point_pf(design) == pytest.approx(32.0, abs=0.002)


@pytest.mark.parametrize("target, length", [(12.4, 10), (12.6, 15), (5.0, 5),
                                            (sweep.LONGEST_NM, sweep.LONGEST_NM)])
def test_nearest_on_grid_picks_the_nearer_step(target, length):
    assert sweep.nearest_on_grid(float, target, "length") == length


@pytest.mark.parametrize("target", [4.9, sweep.LONGEST_NM + 0.1])
def test_target_off_the_grid_range_fails(target):
    with pytest.raises(sweep.SweepError, match=f"no length from 5 to {sweep.LONGEST_NM} nm gives"):
        sweep.nearest_on_grid(float, target, "length")


def test_stretched_and_refined_studies(study):
    longer = sweep.stretched(study)
    peak, charge, drain = longer.measures
    assert longer.stop == charge.end == 6e-9
    assert (peak, drain) == (study.measures[0], study.measures[2])
    finer = sweep.refined(study)
    assert (finer.step, finer.max_step) == pytest.approx((1e-12, 2e-12))
    assert finer.measures == study.measures


def shifted(values):
    return [sweep.Result("tt", index, TWO[index], {"glitch_charge_c": value})
            for index, value in enumerate(values)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_shift_is_the_same_in_both_orders(order):
    base = shifted([1.0e-15, 2.0e-15])
    other = shifted([1.5e-15, 2.6e-15])
    move, result = sweep.largest_shift([base[i] for i in order], [other[i] for i in order],
                                       "glitch_charge_c")
    assert (move, result.index) == (pytest.approx(0.6e-15), 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_of_equal_shifts_is_the_same_in_both_orders(order):
    base = shifted([1.0e-15, 2.0e-15])
    other = shifted([1.5e-15, 2.5e-15])
    move, result = sweep.largest_shift([base[i] for i in order], [other[i] for i in order],
                                       "glitch_charge_c")
    assert result.index == 0


def test_shift_between_unlike_runs_fails():
    with pytest.raises(sweep.SweepError, match="differ at corner tt, point 0"):
        sweep.largest_shift(shifted([1.0e-15]), [replace(shifted([1.0e-15])[0], corner="ff_hot")],
                            "glitch_charge_c")
    with pytest.raises(sweep.SweepError, match="hold 2 and 1 results"):
        sweep.largest_shift(shifted([1.0e-15, 2.0e-15]), shifted([1.0e-15]), "glitch_charge_c")
    with pytest.raises(sweep.SweepError, match="no results"):
        sweep.largest_shift([], [], "glitch_charge_c")


@pytest.mark.parametrize("settle, fails", [(1.0001e-15, True), (1.0e-15, False)])
def test_stop_time_check_at_its_limit(settle, fails):
    result = shifted([1.0e-15])[0]
    accuracy = {"glitch_charge_c": (1.0e-15, result)}
    settling = {"glitch_charge_c": (settle, result)}
    if fails:
        with pytest.raises(sweep.SweepError, match="corner tt, point 0: glitch_charge_c moves by "
                                                   "1.000e-15 with the stop time times 2"):
            sweep.check_settled(accuracy, settling)
    else:
        sweep.check_settled(accuracy, settling)


def test_document_marks_the_design_point(study):
    timer = clamp_sizing.timer()
    design = sweep.design_point(timer)
    points = TWO + [design]
    results = [sweep.Result("tt", index, point, {"clamp_peak_a": 3e-6 + index * 1e-6,
                                                 "glitch_charge_c": 2e-15, "drain_peak_a": 1e-6})
               for index, point in enumerate(points)]
    moves = {figure: (0.0, results[0]) for figure in study.figures}
    text = sweep.document(study, [TT], points, results, clamp_sizing.clamp(), timer, moves, moves)
    assert text.startswith(".. generated by gasketpad.sweep")
    rows = [line for line in text.splitlines() if re.match(r"45\.14 +\d", line)]
    assert len(rows) == 4 and all(row.endswith("design") for row in rows)
    assert "At the design point the supply current is largest at tt, with 5.000 uA" in " ".join(
        text.split())


@pytest.mark.parametrize("case, message", [
    ("sweep_short.txt", "point 1: the transient ended at 2.107e-09 s, short of 3e-09 s"),
    ("sweep_aborted.txt", "point 1: ngspice reported a failure: tran simulation"),
    ("sweep_timestep.txt", "point 1: ngspice reported a failure: doAnalyses: TRAN:  Timestep too"),
    ("sweep_error.txt", "point 1: ngspice reported a failure: Error: RHS"),
    ("sweep_failed.txt", "point 1: ngspice reported a failure:  ?meas tran .* failed!"),
    ("sweep_missing.txt", "point 1: no glitch_charge_c line"),
    ("sweep_repeated.txt", "point 1: clamp_peak_a printed twice"),
    ("sweep_unparsed.txt", "point 1: unparsed figure line: 'clamp_peak_a = 2.520443e-06 A'"),
    ("sweep_never_started.txt", "point 1: never started"),
    ("sweep_out_of_order.txt", "point 0: point 2 out of order"),
    ("sweep_no_first_point.txt", "before the first point: figure line before the first point: "
                                 "'clamp_peak_a = 3.266467e-06'")])
def test_garbled_log_fails(study, tmp_path, monkeypatch, case, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", CASES / case))
    with pytest.raises(sweep.SweepError, match=f"corner tt, {message}"):
        sweep.sweep(study, [TT], TWO)


def test_nonzero_exit_fails(study, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", CASES / "sweep_good.txt", code=1))
    with pytest.raises(sweep.SweepError, match="corner tt, point 1: ngspice exited 1"):
        sweep.sweep(study, [TT], TWO)


def test_missing_log_fails(study, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", tmp_path / "none.txt"))
    with pytest.raises(sweep.SweepError, match="corner tt: ngspice wrote no log"):
        sweep.sweep(study, [TT], TWO)


def test_window_past_stop_time_fails_before_running(study, tmp_path, monkeypatch):
    # ngspice clips a window past the stop time without a message, so the
    # runner must refuse it before ngspice starts
    marker = tmp_path / "ran"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ntouch '{marker}'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    peak, charge, drain = study.measures
    late = replace(study, measures=(peak, replace(charge, end=study.stop + 1e-12), drain))
    with pytest.raises(sweep.SweepError, match="corner tt, point 0: the window of glitch_charge_c "
                                               "ends at 3.001e-09 s, past the stop time 3e-09 s"):
        sweep.sweep(late, [TT], TWO)
    assert not marker.exists()


def test_window_at_stop_time_is_accepted(study):
    sweep.check_windows(study, TT)
    assert study.measures[1].end == study.stop


def test_empty_window_fails(study):
    peak, charge, drain = study.measures
    with pytest.raises(sweep.SweepError, match="window of clamp_peak_a .* is empty"):
        sweep.check_windows(replace(study, measures=(replace(peak, end=peak.start), charge, drain)),
                            TT)


@pytest.mark.parametrize("share, fails", [(1.2e-6, True), (0.8e-6, False)])
def test_stop_time_tolerance(study, share, fails):
    short = f"{study.stop * (1 - share):.9e}"
    text = (CASES / "sweep_good.txt").read_text().replace("last_time = 3.000000e-09",
                                                           f"last_time = {short}")
    if fails:
        with pytest.raises(sweep.SweepError, match="point 0: the transient ended"):
            sweep.read(text, "tt", study, 2)
    else:
        assert len(sweep.read(text, "tt", study, 2)) == 2


def test_stop_time_check_of_a_nan_move_fails():
    result = shifted([1.0e-15])[0]
    with pytest.raises(sweep.SweepError, match="glitch_charge_c moves by nan"):
        sweep.check_settled({"glitch_charge_c": (1.0e-15, result)},
                            {"glitch_charge_c": (math.nan, result)})


def test_each_point_clears_its_vectors_before_its_transient(study):
    heads = sweep.deck(study, TT, TWO).split("echo point = ")[:-1]
    assert len(heads) == 2
    for head in heads:
        clearing = head.split("* point ")[-1].splitlines()
        assert "destroy all" in clearing
        unlet = next(line.split()[1:] for line in clearing if line.startswith("unlet "))
        assert set(study.figures + ("last_time", "supply_a")) <= set(unlet)
    assert "alterparam cside = 86.455" in heads[1] and "reset" in heads[1].splitlines()


def test_missing_ngspice_fails_clearly(study, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        sweep.sweep(study, [TT], TWO)


def test_unknown_shift_fails_clearly():
    with pytest.raises(sweep.SweepError, match="corner tt: res must be high or low, not 'middle'"):
        sweep.corner_files(replace(TT, res="middle"))


def test_corner_table_is_read():
    table = {corner.name: corner for corner in sweep.corners()}
    assert set(table) == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
    assert (table["tt"].res, table["tt"].cap) == (None, None)
    cold = table["ss_cold"]
    assert (cold.process, cold.vdd, cold.temp) == ("ss", 1.62, -40.0)
    assert (table["ff_hot"].res, table["ff_hot"].cap) == ("low", "low")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_same_in_both_orders(order):
    results = [sweep.Result("tt", 0, TWO[0], {"clamp_peak_a": 2.0e-6}),
               sweep.Result("ss_hot", 1, TWO[1], {"clamp_peak_a": 2.1e-6})]
    pick = sweep.worst([results[i] for i in order], "clamp_peak_a")
    assert (pick.corner, pick.figures["clamp_peak_a"]) == ("ss_hot", 2.1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_equal_values_is_the_same_in_both_orders(order):
    results = [sweep.Result("tt", 0, TWO[0], {"clamp_peak_a": 2.0e-6}),
               sweep.Result("ss_hot", 1, TWO[1], {"clamp_peak_a": 2.0e-6})]
    assert sweep.worst([results[i] for i in order], "clamp_peak_a").corner == "ss_hot"


def test_worst_of_nothing_fails():
    with pytest.raises(sweep.SweepError, match="no results"):
        sweep.worst([], "clamp_peak_a")


@pytest.fixture(scope="module")
def both_orders(study):
    """Two points at tt, run as two ngspice processes in the two orders."""
    results = sweep.run(study, [(TT, TWO), (TT, TWO[::-1])])
    return results[:2], results[2:]


def test_real_run_gives_positive_finite_figures(both_orders):
    forward, _ = both_orders
    for result in forward:
        for value in result.figures.values():
            assert math.isfinite(value) and value > 0
    assert forward[0].figures != forward[1].figures


def test_real_run_worst_is_the_same_in_both_orders(study, both_orders):
    forward, backward = both_orders
    for figure in study.figures:
        one, other = sweep.worst(forward, figure), sweep.worst(backward, figure)
        assert one.point == other.point
        assert one.figures[figure] == other.figures[figure]


def test_real_run_supply_peak_holds_the_drain_peak(both_orders):
    forward, _ = both_orders
    for result in forward:
        assert result.figures["clamp_peak_a"] > result.figures["drain_peak_a"]


def test_a_point_does_not_depend_on_the_one_before(both_orders):
    forward, backward = both_orders
    assert forward[0].figures == backward[1].figures
    assert forward[1].figures == backward[0].figures


def test_corner_files_take_effect():
    """Rtimer carries less current and Ctimer more at res and cap high, and the reverse at low."""
    shifted = [TT, replace(TT, name="tt_high", res="high", cap="high"),
               replace(TT, name="tt_low", res="low", cap="low")]
    nominal, high, low = (result.figures for result in
                          sweep.sweep(sweep.probe_study(), shifted, [sweep.PROBE_POINT]))
    assert high["rtimer_current_a"] < 0.95 * nominal["rtimer_current_a"]
    assert low["rtimer_current_a"] > 1.05 * nominal["rtimer_current_a"]
    assert high["ctimer_current_a"] > 1.05 * nominal["ctimer_current_a"]
    assert low["ctimer_current_a"] < 0.95 * nominal["ctimer_current_a"]
