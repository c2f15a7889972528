"""Batch ngspice runner: one process a corner, stepping its points with alterparam and reset."""

import math
import os
import tempfile
import textwrap
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace

from . import clamp_sizing, netlist, ngspice, tech
from .magic import Rect
from .primitives import mim_array, poly_resistor
from .ngspice import FAILURE, LINE, SimulationError

LIMITS = netlist.ROOT / "signoff" / "gasketpad.limits.toml"
DOCUMENT = netlist.ROOT / "doc" / "glitch_study.rst"
COMMAND = "make sweep"
MODULE = "python3 -m gasketpad.sweep"

# a transient may end short of its stop time by this share
STOP_TOLERANCE = 1e-6

SHIFTS = ("high", "low")

# glitch on VDD, timed as in templates/benches/glitch.spice.j2
GLITCH_V = 0.3
GLITCH_START = 0.5e-9
GLITCH_EDGE = 100e-12
GLITCH_FLAT = 1e-9
GLITCH_STOP = 3e-9
GLITCH_STEP = 10e-12
GLITCH_MAX_STEP = 20e-12
# the peak is read on the last 0.4 ns of the flat top, as on the bench
PEAK_WINDOW = 0.4e-9
CHARGE_LEAD = 0.1e-9
SUPPLY = ("supply_a", "-i(vdd)")

RTIMER_POINTS_KOHM = (30, 40, 50, 60)
CTIMER_POINTS_PF = (24, 28, 32, 36)
# longest Rtimer and widest Ctimer plate a point may ask for
LONGEST_NM = 1_000_000

# a figure's accuracy is its move with steps this many times smaller, and the
# stop time is long enough when no figure moves more at this many times the stop
ACCURACY_DIVISOR = 10
SETTLE_FACTOR = 2

# corner probe: Rtimer of 20 um and Ctimer of 30 um under 1 V
PROBE_POINT = {"rlen": 20.0, "cside": 30.0}
PROBE_V = 1.0
PROBE_STOP = 1e-9

# the runner against one ngspice process a point
TIMING_POINTS = 20


class SweepError(SimulationError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


@dataclass(frozen=True)
class Measure:
    name: str
    kind: str
    expression: str
    start: float
    end: float


@dataclass(frozen=True)
class Study:
    template: str
    stop: float
    step: float
    max_step: float
    measures: tuple
    values: dict = field(default_factory=dict)
    vectors: tuple = ()

    @property
    def figures(self):
        return tuple(measure.name for measure in self.measures)


@dataclass(frozen=True)
class Result:
    corner: str
    index: int
    point: dict
    figures: dict


def corners(path=LIMITS):
    """The [[corner]] table of the limits file."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("corner", [])
    if not rows:
        raise SweepError(f"no [[corner]] table in {path}")
    table = []
    for row in rows:
        try:
            table.append(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                row.get("res"), row.get("cap")))
        except KeyError as missing:
            raise SweepError(f"corner {row.get('name', '?')} in {path} has no {missing}") from None
    return table


def corner_files(corner):
    """The kit's resistor and capacitor files of a corner, none for nominal."""
    folder = tech.model_library().parent / "continuous"
    files = []
    for kind in ("res", "cap"):
        shift = getattr(corner, kind)
        if shift is None:
            continue
        if shift not in SHIFTS:
            raise SweepError(f"corner {corner.name}: {kind} must be high or low, not {shift!r}")
        path = folder / f"parameters_{kind}_{shift}.spice"
        if not path.is_file():
            raise SweepError(f"corner {corner.name}: {path} not found")
        files.append(path)
    return files


def where(corner, index):
    if index is None:
        return f"corner {corner}, before the first point"
    return f"corner {corner}, point {index}"


def check_windows(study, corner):
    """Every measure's window inside the transient, before anything runs."""
    for measure in study.measures:
        if not 0 <= measure.start < measure.end:
            raise SweepError(f"{where(corner.name, 0)}: the window of {measure.name} "
                             f"({measure.start:g} to {measure.end:g} s) is empty or negative")
        if not measure.end <= study.stop:
            raise SweepError(f"{where(corner.name, 0)}: the window of {measure.name} ends at "
                             f"{measure.end:g} s, past the stop time {study.stop:g} s")


def deck(study, corner, points):
    check_windows(study, corner)
    if not points:
        raise SweepError(f"corner {corner.name}: no points to run")
    texts = [{name: f"{value:g}" for name, value in point.items()} for point in points]
    first = " ".join(f"{name}={value}" for name, value in texts[0].items())
    return netlist.render(study.template, models=tech.model_library(), corner=corner,
                          corner_files=corner_files(corner), points=texts, parameters=first,
                          figures=study.figures, measures=study.measures, vectors=study.vectors,
                          stop=f"{study.stop:g}",
                          step=f"{study.step:g}", max_step=f"{study.max_step:g}", **study.values)


def last_point(log):
    index = None
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match and match["name"] == "point":
            index = match["value"]
    return index


def read(log, corner, study, count):
    """Figures of each point from one corner's log. Any failure, gap or stray line raises."""
    names = study.figures + ("last_time",)
    found = [None] * count
    index = None
    for line in log.splitlines():
        stripped = line.strip()
        if FAILURE.search(stripped):
            raise SweepError(f"{where(corner, index)}: ngspice reported a failure: {stripped}")
        name = next((name for name in ("point",) + names
                     if stripped.startswith(f"{name} ") or stripped.startswith(f"{name}=")), None)
        if name is None:
            continue
        match = LINE.match(stripped)
        if not match or match["name"] != name:
            raise SweepError(f"{where(corner, index)}: unparsed figure line: {stripped!r}")
        value = float(match["value"])
        if name == "point":
            expected = 0 if index is None else index + 1
            if value != expected or expected >= count:
                raise SweepError(f"{where(corner, index)}: point {match['value']} out of order")
            index = expected
            found[index] = {}
            continue
        if index is None:
            raise SweepError(f"{where(corner, index)}: figure line before the first point: "
                             f"{stripped!r}")
        if name in found[index]:
            raise SweepError(f"{where(corner, index)}: {name} printed twice")
        if not math.isfinite(value):
            raise SweepError(f"{where(corner, index)}: {name} is not finite")
        found[index][name] = value
    for index, figures in enumerate(found):
        if figures is None:
            raise SweepError(f"{where(corner, index)}: never started")
        for name in names:
            if name not in figures:
                raise SweepError(f"{where(corner, index)}: no {name} line")
        if not figures["last_time"] >= study.stop * (1 - STOP_TOLERANCE):
            raise SweepError(f"{where(corner, index)}: the transient ended at "
                             f"{figures['last_time']:g} s, short of {study.stop:g} s")
    return [{name: figures[name] for name in study.figures} for figures in found]


def run_deck(text, corner, study, count):
    """One ngspice process in its own folder: the figures of its points, in order."""
    with tempfile.TemporaryDirectory(prefix=f"gasketpad-sweep-{corner}-") as folder:
        done = ngspice.execute(text, folder, "sweep")
    if done.code != 0:
        index = last_point(done.log or "")
        raise SweepError(f"{where(corner, index)}: ngspice exited {done.code}: "
                         f"{done.console.strip()[-400:]}")
    # with -o, only the banner is left on the console
    for line in done.console.splitlines():
        if FAILURE.search(line):
            raise SweepError(f"corner {corner}: ngspice reported a failure outside its log: "
                             f"{line.strip()}")
    if done.log is None:
        raise SweepError(f"corner {corner}: ngspice wrote no log")
    figures = read(done.log, corner, study, count)
    try:
        ngspice.stated_mode(done.log)
    except SimulationError as error:
        raise SweepError(f"corner {corner}: {error}") from None
    return figures


def run(study, jobs):
    """Results of (corner, points) jobs, one ngspice process each.

    The pool is sized to the cores that this process may use. Every deck is
    rendered and its windows checked before the first process starts. A
    failed job raises, the first in job order.
    """
    try:
        ngspice.binary()
    except FileNotFoundError as error:
        raise SweepError(str(error)) from error
    decks = [deck(study, corner, points) for corner, points in jobs]
    workers = min(len(os.sched_getaffinity(0)), len(jobs))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_deck, text, corner.name, study, len(points))
                   for text, (corner, points) in zip(decks, jobs)]
        values = [future.result() for future in futures]
    return [Result(corner.name, index, point, figures)
            for (corner, points), figures in zip(jobs, values)
            for index, (point, figures) in enumerate(zip(points, figures))]


def sweep(study, table, points):
    """Every point at every corner, one ngspice process a corner."""
    return run(study, [(corner, points) for corner in table])


def worst(results, figure):
    """The result with the greatest value of the figure.

    Equal values go to the first corner, point index and point by name, so
    the pick does not depend on the order of the results.
    """
    if not results:
        raise SweepError(f"no results to pick the worst {figure} from")
    return min(results, key=lambda result: (-result.figures[figure], result.corner, result.index,
                                            sorted(result.point.items())))


def nanometres(um):
    return round(um * 1000)


def rtimer_ohms(length_nm):
    """Rtimer as one device of the sizing's kind and width, at the kit's nominal sheet."""
    return poly_resistor.ohms(clamp_sizing.RTIMER_KIND, clamp_sizing.RTIMER_WIDTH_NM, length_nm)


def ctimer_pf(side_nm):
    """Ctimer as one square plate, at the kit's nominal capacitance."""
    return mim_array.plate_pf(Rect(0, 0, side_nm, side_nm))


def nearest_on_grid(value, target, what):
    """The grid length in nm where the rising function `value` comes nearest the target."""
    low, high = 1, LONGEST_NM // tech.GRID
    if not value(low * tech.GRID) <= target <= value(high * tech.GRID):
        raise SweepError(f"no {what} from {tech.GRID} to {LONGEST_NM} nm gives {target:g}")
    while high - low > 1:
        middle = (low + high) // 2
        if value(middle * tech.GRID) < target:
            low = middle
        else:
            high = middle
    return min(low * tech.GRID, high * tech.GRID, key=lambda length: abs(value(length) - target))


def glitch_study(size=None):
    """The supply current and charge under a glitch, and the clamp's own drain current."""
    size = size or clamp_sizing.clamp()
    rise_end = GLITCH_START + GLITCH_EDGE
    fall_start = rise_end + GLITCH_FLAT
    supply = SUPPLY[0]
    measures = (Measure("clamp_peak_a", "max", supply, fall_start - PEAK_WINDOW, fall_start),
                Measure("glitch_charge_c", "integ", supply, GLITCH_START - CHARGE_LEAD,
                        GLITCH_STOP),
                Measure("drain_peak_a", "max", "i(vclamp)", fall_start - PEAK_WINDOW, fall_start))
    values = {"glitch_v": f"{GLITCH_V:g}", "rise_start": f"{GLITCH_START:g}",
              "rise_end": f"{rise_end:g}", "fall_start": f"{fall_start:g}",
              "fall_end": f"{fall_start + GLITCH_EDGE:g}", "fingers": size.fingers,
              "w_um": netlist.microns(size.finger_w_nm), "l_um": netlist.microns(size.finger_l_nm),
              "resistor": poly_resistor.kit_device(clamp_sizing.RTIMER_KIND, clamp_sizing.RTIMER_WIDTH_NM)}
    return Study("sweeps/glitch.spice.j2", GLITCH_STOP, GLITCH_STEP, GLITCH_MAX_STEP,
                 measures, values, (SUPPLY,))


def glitch_points():
    """The grid of the study, each length and side on the manufacturing grid."""
    lengths = [nearest_on_grid(rtimer_ohms, kohm * 1e3, "Rtimer length")
               for kohm in RTIMER_POINTS_KOHM]
    sides = [nearest_on_grid(ctimer_pf, pf, "Ctimer side") for pf in CTIMER_POINTS_PF]
    return [{"rlen": length / 1000, "cside": side / 1000} for length in lengths for side in sides]


def design_point(timer):
    """clamp_sizing.timer()'s Rtimer as one device of its whole length and its Ctimer as one plate."""
    side = nearest_on_grid(ctimer_pf, timer.ctimer_pf, "Ctimer side")
    return {"rlen": timer.rtimer_length_nm / 1000, "cside": side / 1000}


def stretched(study, factor=SETTLE_FACTOR):
    """The study run on to `factor` times its stop time, with the windows that ended at the stop."""
    stop = study.stop * factor
    measures = tuple(replace(measure, end=stop) if measure.end == study.stop else measure
                     for measure in study.measures)
    return replace(study, stop=stop, measures=measures)


def refined(study, divisor=ACCURACY_DIVISOR):
    """The study with its time steps `divisor` times smaller."""
    return replace(study, step=study.step / divisor, max_step=study.max_step / divisor)


def largest_shift(results, others, figure):
    """The largest move of a figure between two runs of the same jobs, with the first run's result.

    Equal moves go to the first corner, point index and point by name, as in worst().
    """
    if not results:
        raise SweepError(f"no results to compare {figure} in")
    if len(results) != len(others):
        raise SweepError(f"the runs to compare {figure} in hold {len(results)} and {len(others)} "
                         f"results")
    for one, other in zip(results, others):
        if (one.corner, one.index, one.point) != (other.corner, other.index, other.point):
            raise SweepError(f"the runs to compare {figure} in differ at "
                             f"{where(one.corner, one.index)}")
    moves = [(abs(other.figures[figure] - one.figures[figure]), one)
             for one, other in zip(results, others)]
    return min(moves, key=lambda move: (-move[0], move[1].corner, move[1].index,
                                        sorted(move[1].point.items())))


def check_settled(accuracy, settling):
    """No figure may move more with the longer run than with the finer steps."""
    for figure, (move, result) in settling.items():
        if not move <= accuracy[figure][0]:
            raise SweepError(f"{where(result.corner, result.index)}: {figure} moves by {move:.3e} "
                             f"with the stop time times {SETTLE_FACTOR}, more than its accuracy "
                             f"{accuracy[figure][0]:.3e}, so the transient is too short")


def probe_study():
    """Rtimer's current at a fixed voltage and Ctimer's under a fixed ramp."""
    measures = (Measure("rtimer_current_a", "avg", "i(vresistor)", 0.1 * PROBE_STOP, PROBE_STOP),
                Measure("ctimer_current_a", "avg", "i(vcapacitor)", 0.1 * PROBE_STOP, PROBE_STOP))
    return Study("sweeps/corner_probe.spice.j2", PROBE_STOP, PROBE_STOP / 100, PROBE_STOP / 100,
                 measures, {"drive_v": f"{PROBE_V:g}"})


def timing_points(points, count):
    """Evenly spread picks, first and last included."""
    if count == 1:
        return points[:1]
    return [points[round(i * (len(points) - 1) / (count - 1))] for i in range(count)]


def compare_times(study, table, points, total=TIMING_POINTS):
    """The same points run as one process a point and by the runner, in seconds."""
    picks = timing_points(points, max(1, total // len(table)))
    started = time.perf_counter()
    single = run(study, [(corner, [point]) for corner in table for point in picks])
    per_point_s = time.perf_counter() - started
    started = time.perf_counter()
    batch = run(study, [(corner, picks) for corner in table])
    runner_s = time.perf_counter() - started
    difference = max(abs(one.figures[name] - other.figures[name])
                     / (abs(other.figures[name]) or 1.0)
                     for one, other in zip(single, batch) for name in study.figures)
    return len(single), per_point_s, runner_s, difference


def rtimer_kohm(point):
    return rtimer_ohms(nanometres(point["rlen"])) / 1e3


def point_pf(point):
    return ctimer_pf(nanometres(point["cside"]))


def table_rst(header, rows):
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [" ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
             for cells in [header] + rows]
    return "\n".join([rule, lines[0], rule] + lines[1:] + [rule])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), 78)


def label(point, design):
    return "design" if point == design else ""


def figure_table(table, points, design, results, figure, scale, digits):
    found = {(result.corner, result.index): result.figures[figure] for result in results}
    rows = [[f"{rtimer_kohm(point):.2f}", f"{point_pf(point):.2f}"]
            + [f"{found[corner.name, index] * scale:.{digits}f}" for corner in table]
            + [label(point, design)] for index, point in enumerate(points)]
    return table_rst(["Rtimer (kOhm)", "Ctimer (pF)"] + [corner.name for corner in table]
                     + ["point"], rows)


def at(result):
    return (f"{result.corner} with Rtimer {rtimer_kohm(result.point):.2f} kOhm and Ctimer "
            f"{point_pf(result.point):.2f} pF")


def document(study, table, points, results, size, timer, accuracy, settling):
    """doc/glitch_study.rst, written whole from the results."""
    values = study.values
    peak, charge, drain = study.measures
    design = design_point(timer)
    corner_rows = [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                    corner.res or "nominal", corner.cap or "nominal"] for corner in table]
    lengths = list(dict.fromkeys(point["rlen"] for point in points))
    sides = list(dict.fromkeys(point["cside"] for point in points))
    rtimer_rows = [[f"{rtimer_ohms(nanometres(length)) / 1e3:.2f}", f"{length:g}",
                    label(length, design["rlen"])] for length in lengths]
    ctimer_rows = [[f"{ctimer_pf(nanometres(side)):.2f}", f"{side:g}", label(side, design["cside"])]
                   for side in sides]
    figure_rows = [["clamp_peak_a", "supply, -i(vdd)",
                    f"{peak.start * 1e9:g} to {peak.end * 1e9:g}", "largest value"],
                   ["glitch_charge_c", "supply, -i(vdd)",
                    f"{charge.start * 1e9:g} to {charge.end * 1e9:g}", "integral"],
                   ["drain_peak_a", "clamp drain, i(vclamp)",
                    f"{drain.start * 1e9:g} to {drain.end * 1e9:g}", "largest value"]]
    worst_peak = worst(results, "clamp_peak_a")
    worst_charge = worst(results, "glitch_charge_c")
    worst_drain = worst(results, "drain_peak_a")
    chosen = [result for result in results if result.point == design]
    design_peak = worst(chosen, "clamp_peak_a")
    design_charge = worst(chosen, "glitch_charge_c")
    shares = sorted((result.figures["drain_peak_a"] / result.figures["clamp_peak_a"], result.corner)
                    for result in chosen)
    charge_move, charge_at = accuracy["glitch_charge_c"]
    peak_move = max(accuracy[name][0] for name in ("clamp_peak_a", "drain_peak_a"))
    settle_move, settle_at = settling["glitch_charge_c"]
    blocks = [
        f".. generated by gasketpad.sweep, do not edit, run {COMMAND} to renew",
        "Glitch study of the rail clamp\n==============================",
        paragraph("""A short glitch on VDD lifts the clamp gate through Ctimer, and Rtimer
            pulls it back to VSS. The clamp must stay nearly off, so that the glitch
            costs little supply current. This page gives the supply current and
            charge under the glitch of the sign-off bench over Rtimer, Ctimer and the
            corners of the specification, with the design point of
            ``gasketpad.clamp_sizing.timer()`` among them."""),
        "Set-up\n------",
        paragraph(f"""The bench ``templates/sweeps/glitch.spice.j2`` holds the clamp NMOS
            (nfet_01v8, {size.fingers} fingers of {values['w_um']} um by
            {values['l_um']} um), Ctimer as one square MIM plate (cap_mim_m3_1) from
            VDD to the gate, and Rtimer as one {values['resistor'].split('__')[-1]}
            from the gate to VSS. The glitch is timed as on the sign-off bench
            ``templates/benches/glitch.spice.j2``. VDD sits at the corner's supply,
            rises by {GLITCH_V:g} V at {GLITCH_START * 1e9:g} ns over
            {GLITCH_EDGE * 1e12:g} ps, stays there for {GLITCH_FLAT * 1e9:g} ns and
            falls back over {GLITCH_EDGE * 1e12:g} ps. The transient stops at
            {study.stop * 1e9:g} ns with steps of {study.step * 1e12:g} ps and a
            largest step of {study.max_step * 1e12:g} ps. Gear integration is used,
            because the trapezoidal rule rings from step to step in the supply
            current after each edge."""),
        paragraph("""Three figures are read at each point, the first two as the
            sign-off bench reads them:"""),
        table_rst(["figure", "current", "window (ns)", "read as"], figure_rows),
        paragraph(f"""The peak window is the last {PEAK_WINDOW * 1e9:g} ns of the flat top,
            after the displacement current of the rising edge has settled. The supply
            current is the clamp's drain current and the current into Ctimer together.
            A 0 V source in the clamp's drain senses the drain current alone, so
            drain_peak_a shows how much of clamp_peak_a flows in the clamp. The rest is
            the current that Rtimer draws through Ctimer while it discharges the
            gate."""),
        "Corners and points\n------------------",
        paragraph("""Every corner of ``signoff/gasketpad.limits.toml`` is run. The res and
            cap columns name the kit's parameter files that follow the corner's model
            section."""),
        table_rst(["corner", "process", "vdd (V)", "temp (C)", "res", "cap"], corner_rows),
        paragraph(f"""Each Rtimer length and Ctimer side lies on the {tech.GRID} nm grid, at
            the grid value whose nominal resistance (``poly_resistor.ohms``) or
            capacitance (``mim_array.plate_pf``) comes nearest the target, and these
            nominal values label the results. The design point takes the Rtimer of
            ``clamp_sizing.timer()`` as one device of its whole length
            ({timer.rtimer_length_nm / 1000:g} um, drawn as {timer.segments}
            segments of {timer.rtimer_length_nm / timer.segments / 1000:g} um in
            series) and its Ctimer of {timer.ctimer_pf:g} pF as one plate. The grid
            pairs every Rtimer with every Ctimer, and the design point runs on its
            own."""),
        table_rst(["Rtimer (kOhm)", "length (um)", "point"], rtimer_rows),
        table_rst(["Ctimer (pF)", "side (um)", "point"], ctimer_rows),
        "Results\n-------",
        paragraph(f"""The largest supply current on the flat top is
            {worst_peak.figures['clamp_peak_a'] * 1e6:.3f} uA, at {at(worst_peak)}. The
            largest charge is {worst_charge.figures['glitch_charge_c'] * 1e15:.2f} fC,
            at {at(worst_charge)}. The largest drain current is
            {worst_drain.figures['drain_peak_a'] * 1e6:.3f} uA, at {at(worst_drain)}.
            At the design point the supply current is largest at
            {design_peak.corner}, with {design_peak.figures['clamp_peak_a'] * 1e6:.3f} uA,
            and the charge at {design_charge.corner}, with
            {design_charge.figures['glitch_charge_c'] * 1e15:.2f} fC. There the
            clamp's drain current is from {shares[0][0] * 100:.0f} % ({shares[0][1]}) to
            {shares[-1][0] * 100:.0f} % ({shares[-1][1]}) of the supply current."""),
        "The supply current clamp_peak_a, in uA:",
        figure_table(table, points, design, results, "clamp_peak_a", 1e6, 3),
        "The charge glitch_charge_c, in fC:",
        figure_table(table, points, design, results, "glitch_charge_c", 1e15, 2),
        "The drain current drain_peak_a, in uA:",
        figure_table(table, points, design, results, "drain_peak_a", 1e6, 3),
        paragraph(f"""Note that the charge is the small difference of the displacement
            charges of the two edges, each near Ctimer times {GLITCH_V:g} V, so it
            depends on the time step. With steps {ACCURACY_DIVISOR} times smaller the
            charge moves by at most {charge_move * 1e15:.2f} fC (at {at(charge_at)}),
            and either peak by at most {peak_move * 1e6:.4f} uA, which we take as
            their accuracy. With the stop time {SETTLE_FACTOR} times longer the charge
            moves by at most {settle_move * 1e15:.2f} fC (at {at(settle_at)}), which
            is about the clamp's leakage over the added time, so the transient of the
            bench is long enough."""),
        "How it was run\n--------------",
        paragraph(f"""``{COMMAND}`` runs ``{MODULE}``, which writes this page. Each corner
            is one ngspice process in its own folder, with one thread, in the kit's
            simulator mode (ngbehavior=hsa from the kit's spinit), which its log
            states. It loads the models once and steps through the {len(points)} points with
            ``alterparam`` and ``reset``, so {len(table)} processes run
            {len(table) * len(points)} points in a pool sized to the cores. The
            study then runs again with the finer steps and with the longer stop
            time, and it fails when a figure moves more with the longer stop time
            than with the finer steps. Each point clears the last point's vectors
            before its transient. A point fails on a short transient, a window past
            the stop time, a failure in the log, a log that does not state the kit's
            mode, a missing, repeated or unreadable figure, or an exit of ngspice
            other than 0."""),
    ]
    return "\n\n".join(blocks) + "\n"


def main():
    size = clamp_sizing.clamp()
    study = glitch_study(size)
    table = corners()
    timer = clamp_sizing.timer(size)
    points = glitch_points() + [design_point(timer)]
    started = time.perf_counter()
    results = sweep(study, table, points)
    study_s = time.perf_counter() - started
    finer = sweep(refined(study), table, points)
    longer = sweep(stretched(study), table, points)
    accuracy = {figure: largest_shift(results, finer, figure) for figure in study.figures}
    settling = {figure: largest_shift(results, longer, figure) for figure in study.figures}
    check_settled(accuracy, settling)
    DOCUMENT.write_text(document(study, table, points, results, size, timer, accuracy, settling))
    print(f"study_points = {len(results)}")
    print(f"study_s = {study_s:.2f}")
    for figure in study.figures:
        print(f"worst_{figure} = {worst(results, figure).figures[figure]:.6e}")
    for figure in study.figures:
        print(f"accuracy_{figure} = {accuracy[figure][0]:.3e}")
        print(f"settling_{figure} = {settling[figure][0]:.3e}")
    count, per_point_s, runner_s, difference = compare_times(study, table, points)
    print(f"timing_points = {count}")
    print(f"one_process_per_point_s = {per_point_s:.2f}")
    print(f"runner_s = {runner_s:.2f}")
    print(f"ratio = {per_point_s / runner_s:.2f}")
    print(f"largest_relative_difference = {difference:.3e}")


if __name__ == "__main__":
    main()
