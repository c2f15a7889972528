"""Drain current per um of the kit's nfet_01v8 against the hand analysis."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import netlist, sizing, tech

FIGURE = "id_per_um"
LINE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>[-+]?\d+(\.\d*)?([eE][-+]?\d+)?)$")
FAILURE = re.compile(r"\b(error|aborted|failed)\b|timestep too small", re.IGNORECASE)
TOLERANCE = 0.20


class SimulationError(RuntimeError):
    pass


def parse(text, figure=FIGURE):
    """The one value printed as 'figure = number'; anything else fails."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"ngspice reported a failure: {line.strip()}")
    values = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(f"{figure} ") or stripped.startswith(f"{figure}="):
            match = LINE.match(stripped)
            if not match or match["name"] != figure:
                raise SimulationError(f"unparsed figure line: {stripped!r}")
            values.append(float(match["value"]))
    if len(values) != 1:
        raise SimulationError(f"expected one {figure} line, found {len(values)}")
    return values[0]


def deck(vgs, vds, temp_c=27.0, process="tt", w_nm=sizing.FINGER_W_NM, l_nm=sizing.FINGER_L_NM):
    return netlist.render("probes/drain_current.spice.j2", models=tech.model_library(),
                          process=process, temp=temp_c, vgs=f"{vgs:.4f}", vds=f"{vds:.4f}",
                          w_um=netlist.microns(w_nm), l_um=netlist.microns(l_nm))


def simulate(vgs, vds, temp_c=27.0, process="tt", timeout=120):
    binary = shutil.which("ngspice")
    if not binary:
        raise FileNotFoundError("ngspice is not on PATH; install ngspice to run the comparison")
    with tempfile.TemporaryDirectory(prefix="gasketpad-drain-") as folder:
        path = Path(folder) / "drain_current.spice"
        path.write_text(deck(vgs, vds, temp_c, process))
        done = subprocess.run([binary, "-b", str(path)], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode}: {done.stderr.strip()[-400:]}")
    return parse(done.stdout + "\n" + done.stderr)


def agree(hand, simulated, tolerance=TOLERANCE):
    """Hand over simulated; fails when either lies outside the other by the tolerance."""
    if simulated <= 0 or hand <= 0:
        raise SimulationError(f"non-positive drain current: hand {hand}, simulated {simulated}")
    ratio = hand / simulated
    if abs(ratio - 1.0) > tolerance:
        raise SimulationError(f"hand {hand:.4e} A/um and kit model {simulated:.4e} A/um "
                              f"differ by {100 * (ratio - 1):+.1f} %")
    return ratio


def compare(process="tt", temp_c=27.0):
    """The hand analysis's bias point, simulated at one corner."""
    size = sizing.clamp()
    hand = sizing.drain_current_per_um(size.vgs, temp_c, process)
    simulated = simulate(size.vgs, size.vds, temp_c, process)
    return hand, simulated, agree(hand, simulated)


if __name__ == "__main__":
    hand, simulated, ratio = compare()
    print(f"hand_ma_per_um = {hand * 1e3:.4f}")
    print(f"kit_ma_per_um = {simulated * 1e3:.4f}")
    print(f"ratio = {ratio:.3f}")
