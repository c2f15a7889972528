"""The one way this project runs ngspice, and reads what it wrote.

Every bench, probe and study hands its deck to this module, which writes it
into a folder with the kit's settings, runs ngspice in batch there and reads
the log: its failure words, its figure lines and its waveform files.
"""

import math
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import tech

LINE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>[-+]?\d+(\.\d*)?([eE][-+]?\d+)?)$")
FAILURE = re.compile(r"\b(error|aborted|failed)\b|timestep too small", re.IGNORECASE)

# The kit's simulator mode: every run writes the kit's own settings into its
# folder, and every deck echoes ngbehavior so that its log states the mode.
MODE = re.compile(r"^simulator mode ngbehavior(?: (?P<mode>\S+))?\s*$")
MODE_SETTING = re.compile(r"^set\s+ngbehavior\s*=\s*(?P<mode>\S+)$")


class SimulationError(RuntimeError):
    pass


def binary():
    found = shutil.which("ngspice")
    if not found:
        raise FileNotFoundError("ngspice is not on PATH; install ngspice to run the simulations")
    return found


def kit_spinit():
    try:
        source = tech.kit_path() / "libs.tech" / "ngspice" / "spinit"
    except tech.KitError as error:
        raise SimulationError(str(error)) from error
    if not source.is_file():
        raise SimulationError(f"the kit's ngspice settings {source} are missing")
    return source


def kit_settings():
    """The kit's spinit lines that set ngspice variables, and the simulator mode among them."""
    source = kit_spinit()
    settings = [line.strip() for line in source.read_text().splitlines()
                if line.strip() and not line.strip().startswith("*")]
    modes = [match["mode"] for match in map(MODE_SETTING.match, settings) if match]
    if len(modes) != 1:
        raise SimulationError(f"the kit's ngspice settings {source} set ngbehavior "
                              f"{len(modes)} times")
    return settings, modes[0]


def spiceinit(folder):
    """The kit's settings as .spiceinit in the folder, which ngspice reads before any other."""
    settings, _ = kit_settings()
    target = Path(folder) / ".spiceinit"
    target.write_text(f"* from {kit_spinit()}\n" + "\n".join(settings) + "\n")
    return target


def stated_mode(text):
    """Refuse a log that does not state the kit's simulator mode, or states another."""
    _, kit = kit_settings()
    lines = (line.strip() for line in text.splitlines())
    stated = [match["mode"] or "" for match in map(MODE.match, lines) if match]
    if not stated:
        raise SimulationError("the log states no simulator mode; its deck must echo ngbehavior")
    for mode in stated:
        if mode != kit:
            raise SimulationError(f"the run states simulator mode {mode!r}, not the kit's {kit!r}")
    return kit


@dataclass(frozen=True)
class Done:
    """One finished ngspice process: its exit code, its log (None if it wrote none) and its console."""
    code: int
    log: str | None
    console: str
    log_path: Path


def execute(text, folder, name):
    """Write the deck and the kit's settings into the folder and run ngspice on it there in batch."""
    found = binary()
    folder = Path(folder)
    spiceinit(folder)
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run([found, "-b", "-o", log.name, deck.name], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    written = log.read_text(errors="replace") if log.is_file() else None
    return Done(done.returncode, written, done.stdout + "\n" + done.stderr, log)


def failures(text):
    """Refuse output that holds one of ngspice's failure words."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"ngspice reported a failure: {line.strip()}")


def parse(text, figure):
    """The one value printed as 'figure = number', and a failure for anything else."""
    failures(text)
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


def checked_output(text, folder, name="probe"):
    """Run one deck in the folder and return its log and console, refused on any failure or another mode."""
    done = execute(text, folder, name)
    if done.code != 0:
        raise SimulationError(f"ngspice exited {done.code}; see {done.log_path}: "
                              f"{done.console.strip()[-400:]}")
    written = (done.log or "") + "\n" + done.console
    failures(written)
    stated_mode(written)
    return written


def run(text, figure, *more, folder=None, name="probe"):
    """Run one deck and return its figure, or a tuple for several; any failure raises.

    The deck and its log go to `folder` when one is given, else to a folder
    of their own that is removed afterwards.
    """
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="gasketpad-probe-") as scratch:
            return run(text, figure, *more, folder=scratch, name=name)
    output = checked_output(text, folder, name)
    if more:
        return tuple(parse(output, name) for name in (figure,) + more)
    return parse(output, figure)


def reached(last_s, stop_s, tolerance):
    """Refuse a transient whose last time point falls short of its stop time by more than the tolerance."""
    if not last_s >= stop_s * (1 - tolerance):
        raise SimulationError(f"the transient stopped at {last_s:.6g} s of {stop_s:.6g} s")


def waveforms(path, points=None):
    """Columns of a wrdata file with its names on the first line, each a list by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SimulationError(f"the waveform file {path} is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SimulationError(f"unparsed waveform header in {path}: {lines[0]!r}")
    columns = [[] for _ in names]
    for line in lines[1:]:
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SimulationError(f"unparsed waveform line in {path}: {line!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if not columns[0]:
        raise SimulationError(f"the waveform file {path} holds no time point")
    if points is not None and len(columns[0]) != points:
        raise SimulationError(f"{path} holds {len(columns[0])} time points, ngspice made {points:g}")
    return dict(zip(names, columns))
