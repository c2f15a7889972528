"""The bench copy's reductions, each checked at one point against the copy without it.

Each step is run at the corner and rise where the zap row that is met has
its smallest margin, on the copy with and without the step, and its figures
must agree within the step's tolerance (python3 -m gasketpad.zap_reduction).
The leak bench's copy is checked whole against the unreduced netlist at the
corner and temperature where it leaks most.
"""

import math
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import hbm, leak, probes, rewrite
from .ngspice import SimulationError

# hbm_ps_pad has the smallest margin of the zap rows that are met: 4.70 V
# against 5.0 V at ss_cold and 2 ns in the sign-off run of the kit's mode
BENCH = "hbm_ps"
CORNER = {"process": "ss", "temp_c": -40.0, "res": "high", "cap": "high"}
RISE_S = 2e-9
FIGURES = ("pad_peak_v", "end_ratio")
# the time step's charge tolerance at ngspice's default
DEFAULT_CHGTOL_C = 1e-14

WHOLE = hbm.Reduction(ratio=0.0, lumped=False)
RULE = hbm.Reduction(lumped=False)
DEFAULT_CHGTOL = hbm.Reduction(chgtol_c=DEFAULT_CHGTOL_C)


@dataclass(frozen=True)
class Step:
    name: str
    about: str
    before: hbm.Reduction
    after: hbm.Reduction
    tolerance: float


STEPS = (
    Step("conductance_rule", f"resistors under {rewrite.DROP_RATIO:g} of the conductance at both "
         "nodes dropped, no net split", WHOLE, RULE, 1e-3),
    Step("lumping", "each run of equal clamp fingers along a row one instance", RULE,
         hbm.BENCH_REDUCTION, 5e-3),
    Step("charge_tolerance", f"chgtol {hbm.CHARGE_TOLERANCE_C:g} C against the default "
         f"{DEFAULT_CHGTOL_C:g} C", DEFAULT_CHGTOL, hbm.BENCH_REDUCTION, 1e-3),
)


# leak_pad and leak_vdd are largest at ff and 85 C in the sign-off run
LEAK_CORNER = {"process": "ff", "temp_c": 85.0, "vdd": 1.98, "res": "low", "cap": "low"}
LEAK_FIGURES = tuple(f"{node}_a_{name}" for node in ("pad", "vdd") for name, _ in leak.BIASES)
LEAK_TOLERANCE = 1e-3


def deviation(before, after, names=FIGURES):
    """Each figure's relative change from one copy to the other."""
    changes = {}
    for name in names:
        if name not in before or name not in after:
            raise SimulationError(f"a copy gives no {name}")
        first, second = before[name], after[name]
        if not (math.isfinite(first) and math.isfinite(second) and first != 0):
            raise SimulationError(f"{name} of {first!r} and {second!r} gives no relative change")
        changes[name] = second / first - 1
    return changes


def within(changes, tolerance):
    """True when every change is within the tolerance either way."""
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise SimulationError(f"a tolerance of {tolerance!r} is not a positive number")
    if not changes:
        raise SimulationError("no figure to compare")
    return all(abs(change) <= tolerance for change in changes.values())


def reductions():
    """Each copy that the steps compare, once."""
    found = []
    for step in STEPS:
        for reduction in (step.before, step.after):
            if reduction not in found:
                found.append(reduction)
    return found


def zap(reduction, folder):
    figures, _ = probes.zap_waves(BENCH, folder, RISE_S, reduction=reduction, **CORNER)
    return figures


def leakage(reduction, folder):
    return probes.leak_bench(folder, reduction=reduction, **LEAK_CORNER)


def shown(before, after, changes):
    return ", ".join(f"{name} {before[name]:.6g} -> {after[name]:.6g} ({change:+.4%})"
                     for name, change in changes.items())


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m gasketpad.zap_reduction", file=sys.stderr)
        return 2
    copies = reductions()
    workers = max(1, min(len(copies), len(os.sched_getaffinity(0))))
    with tempfile.TemporaryDirectory(prefix="gasketpad-reduction-") as scratch, \
            ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(zap, reduction, Path(scratch) / f"copy{index}")
                for index, reduction in enumerate(copies)]
        leaks = [pool.submit(leakage, reduction, Path(scratch) / f"leak{index}")
                 for index, reduction in enumerate((WHOLE, hbm.BENCH_REDUCTION))]
        try:
            figures = {reduction: run.result() for reduction, run in zip(copies, runs)}
            whole, reduced = (run.result() for run in leaks)
        except (SimulationError, rewrite.BenchError, FileNotFoundError) as error:
            print(f"zap_reduction: {error}", file=sys.stderr)
            return 1
    print(f"{BENCH} at {CORNER['process']} {CORNER['temp_c']:g} C, rise {RISE_S:g} s")
    passed = True
    for step in STEPS:
        changes = deviation(figures[step.before], figures[step.after])
        ok = within(changes, step.tolerance)
        passed &= ok
        print(f"{step.name}: {step.about}: "
              f"{shown(figures[step.before], figures[step.after], changes)}; "
              f"within {step.tolerance:.1%}: {'yes' if ok else 'NO'}")
    changes = deviation(whole, reduced, LEAK_FIGURES)
    ok = within(changes, LEAK_TOLERANCE)
    passed &= ok
    print(f"leak at {LEAK_CORNER['process']} {LEAK_CORNER['temp_c']:g} C: the bench copy against "
          f"the unreduced netlist: {shown(whole, reduced, changes)}; "
          f"within {LEAK_TOLERANCE:.1%}: {'yes' if ok else 'NO'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
