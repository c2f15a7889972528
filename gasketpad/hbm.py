"""HBM benches of positive zaps on the unpowered slot."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import netlist, sizing, tech
from .benches import BenchError, joined_lines, rewrite, run_deck, subcircuit
from .primitives import diode_strip
from .probes import SimulationError

KINDS = {diode_strip.KINDS[kind].device: kind for kind in ("p", "n")}
P_DIODE = diode_strip.KINDS["p"].device
# token of each kit diode's well terminal: pd2nw's cathode, pw2nd's anode
WELL_TOKEN = {"p": 2, "n": 1}
NUMBER = re.compile(r"(?P<number>[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)(?P<suffix>meg|mil|[tgkmunpf])?",
                    re.IGNORECASE)
BARE_NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
# a square's discriminant, zero in exact arithmetic, can round below zero
SQUARE_ROUNDING = 1e-9

DROP_RATIO = 1e-4

# HBM source and the zap's run
HBM_FARADS = 100e-12
RISE_PER_TAU = 2.2
EDGE_S = 10e-12
PRINT_STEP_S = 100e-12
# the window: at least 1.2 us, and for a larger zap 1.1 times the time in
# which the source's own decay takes its current under the end limit
STOP_S = 1.2e-6
STOP_MARGIN = 1.1
MAX_STEP_S = 10e-9
STOP_TOLERANCE = 1e-6
END_CURRENT_LIMIT_A = 1e-3
WAVEFORMS = "waveforms.dat"
NETLIST_COPY = "netlist_hbm.spice"
CELL = "gp_ain_top"


def spice_number(text):
    """A SPICE value, a bare number or one with a scale suffix (k, meg, u and so on)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise BenchError(f"unparsed value {text!r}")
    value = float(match["number"]) * SUFFIXES.get((match["suffix"] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise BenchError(f"value {text!r} is not finite")
    return value


def tap_edge_um(area, perim):
    """The two long sides of the rectangle of this area (um2) and perimeter (um)."""
    half = perim / 2
    discriminant = half * half - 4 * area
    if -SQUARE_ROUNDING * half * half < discriminant < 0:
        discriminant = 0.0
    if not (area > 0 and perim > 0 and discriminant >= 0):
        raise BenchError(f"no rectangle has area {area:g} um2 and perimeter {perim:g} um")
    return half + math.sqrt(discriminant)


def diode_geometry(tokens):
    """Area and perimeter of a diode instance, from Magic's bare numbers in um2 and um."""
    parameters = {}
    for token in tokens[4:]:
        name, _, value = token.partition("=")
        parameters[name.lower()] = value
    values = []
    for name in ("area", "perim"):
        text = parameters.get(name)
        if text is None or not BARE_NUMBER.fullmatch(text):
            raise BenchError(f"diode {tokens[0]} has no readable {name}: {' '.join(tokens)}")
        values.append(float(text))
    return values


def joined_wells(text, ohm_um):
    """The netlist with each kit diode's well joined to its port through its edge's series resistance.

    Every resistor at a diode's well terminal is dropped, and the terminal
    is joined to the port of its net (the name before '__') by one resistor
    for each diode on it, ohm_um of its kind over the diode's tap-facing
    edge. A well terminal that is the port itself moves to a node of its own.
    Returns the netlist and the count of diodes.
    """
    lines = joined_lines(text)
    _, ports = subcircuit(lines)
    used = {token.lower() for line in lines for token in line.split()}
    wells = {}
    joins = []
    written = []
    for line in lines:
        tokens = line.split()
        kinds = [KINDS[token] for token in tokens if token in KINDS]
        if not tokens or tokens[0][:1] not in "Xx" or not kinds:
            written.append(line)
            continue
        if len(tokens) < 4 or tokens[3] not in KINDS:
            raise BenchError(f"a kit diode not written as name, anode, cathode, model: {line}")
        kind = kinds[0]
        well = tokens[WELL_TOKEN[kind]]
        port = well.split("__")[0]
        if port not in ports:
            raise BenchError(f"the well of {tokens[0]} is on {well}, not on a port's net")
        if well == port:
            node = f"hbm_{tokens[0]}_well"
            if node.lower() in used:
                raise BenchError(f"the netlist already uses the name {node}")
            used.add(node.lower())
            tokens[WELL_TOKEN[kind]] = node
            well = node
        else:
            wells[well] = port
        name = f"Rhbm_{tokens[0]}"
        if name.lower() in used:
            raise BenchError(f"the netlist already uses the name {name}")
        used.add(name.lower())
        ohms = ohm_um[kind] / tap_edge_um(*diode_geometry(tokens))
        joins.append(f"{name} {well} {port} {ohms:.6g}")
        written.append(" ".join(tokens))
    if not joins:
        raise BenchError("no kit diode instance in the netlist to rewrite")
    kept = [line for line in written
            if not (line.split()[:1] and line.split()[0][:1] in "Rr"
                    and any(node in wells for node in line.split()[1:3]))]
    end = next((index for index, line in enumerate(kept) if line.split()[:1] == [".ends"]), None)
    if end is None:
        raise BenchError("the netlist has no .ends")
    return "\n".join(kept[:end] + joins + kept[end:]) + "\n", len(joins)


def rewritten(text, ohm_um=None):
    """The netlist with rs_int=0 on each kit diode and its well joined to its port, and the diode count."""
    ohm_um = ohm_um or sizing.diode_series_ohm_um()
    text, _ = rewrite(text)
    return joined_wells(text, ohm_um)


def resistor(tokens):
    """Nodes and conductance of a resistor line written as name, node, node, value."""
    if len(tokens) != 4:
        raise BenchError(f"unparsed resistor line: {' '.join(tokens)}")
    ohms = spice_number(tokens[3])
    if not ohms > 0:
        raise BenchError(f"resistor of {ohms:g} Ohm: {' '.join(tokens)}")
    return tokens[1].lower(), tokens[2].lower(), 1 / ohms


def reduced(text, ratio=DROP_RATIO):
    """The netlist less every resistor under `ratio` of the resistor conductance at both of its nodes.

    Node totals are taken on the whole netlist before any resistor is
    dropped, each node within its own subcircuit. Returns the netlist, the
    count dropped and the count of resistors.
    """
    lines = joined_lines(text)
    resistors = {}
    totals = {}
    scope = ""
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            scope = tokens[1].lower()
        elif keyword == ".ends":
            scope = ""
        elif keyword[0] == "r":
            first, second, conductance = resistor(tokens)
            resistors[index] = ((scope, first), (scope, second), conductance)
            for node in ((scope, first), (scope, second)):
                totals[node] = totals.get(node, 0.0) + conductance
    dropped = {index for index, (first, second, conductance) in resistors.items()
               if conductance < ratio * totals[first] and conductance < ratio * totals[second]}
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(kept) + "\n", len(dropped), len(resistors)


# The kit's spinit also sets ngbehavior=hsa, which raises nfet_01v8's current
# by about 13 % (7 um by 0.18 um at ss, 85 C, 1.2 V and 2.5 V) against the
# mode that every other simulation of this project runs in, so only its
# loading setting is taken.
KIT_SETTING = "set ng_nomodcheck"


def spiceinit(folder):
    """The kit's ng_nomodcheck setting as .spiceinit in the folder, which ngspice reads from its working folder."""
    try:
        source = tech.kit_path() / "libs.tech" / "ngspice" / "spinit"
    except tech.KitError as error:
        raise BenchError(str(error)) from error
    if not source.is_file():
        raise BenchError(f"the kit's ngspice settings {source} are missing")
    if KIT_SETTING not in (line.strip() for line in source.read_text().splitlines()):
        raise BenchError(f"the kit's ngspice settings {source} have no line {KIT_SETTING!r}")
    target = Path(folder) / ".spiceinit"
    target.write_text(f"* from {source}\n{KIT_SETTING}\n")
    return target


def window_s(kv):
    """The transient's stop time for a zap of kv kV."""
    decay_s = HBM_FARADS * sizing.HBM_OHMS
    peak_a = kv * 1e3 / sizing.HBM_OHMS
    return max(STOP_S, STOP_MARGIN * decay_s * math.log(peak_a / END_CURRENT_LIMIT_A))


def inductance(rise_s, ohms=sizing.HBM_OHMS):
    """Series inductance for a 10 to 90 % current rise of rise_s into a short."""
    return rise_s * ohms / RISE_PER_TAU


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


def peak(values):
    return max(values)


def end_ratio(values):
    """The last value over the peak."""
    top = peak(values)
    if not top > 0:
        raise SimulationError(f"no positive peak, the largest value is {top:g}")
    return values[-1] / top


def rail_peak_v(vdd, vss):
    """The largest magnitude of VDD less VSS, V, whichever way the rails are pushed."""
    if not vdd or len(vdd) != len(vss):
        raise SimulationError(f"VDD holds {len(vdd)} points and VSS {len(vss)}")
    return max(abs(high - low) for high, low in zip(vdd, vss))


def finished(waves, names, stop_s):
    """Refuse a run that lacks a waveform, stopped short or still carries the zap."""
    for name in ("time", "i(lhbm)") + names:
        if name not in waves:
            raise SimulationError(f"no {name} among the waveforms")
    last_s = waves["time"][-1]
    if not last_s >= stop_s * (1 - STOP_TOLERANCE):
        raise SimulationError(f"the transient stopped at {last_s:.6g} s of {stop_s:.6g} s")
    end_a = waves["i(lhbm)"][-1]
    if not abs(end_a) < END_CURRENT_LIMIT_A:
        raise SimulationError(f"the zap still carries {end_a * 1e3:.6g} mA at the stop time")


def pad_to_vss(waves):
    return {"pad_peak_v": peak(waves["v(pad)"]), "vdd_peak_v": peak(waves["v(vdd)"]),
            "core_peak_v": peak(waves["v(core)"]), "end_ratio": end_ratio(waves["v(pad)"])}


def pad_to_vdd(waves):
    # VDD is the reference node, so VDD less VSS is minus v(vss)
    vss = waves["v(vss)"]
    return {"pad_peak_v": peak(waves["v(pad)"]), "rail_peak_v": rail_peak_v([0.0] * len(vss), vss),
            "end_ratio": end_ratio(waves["v(pad)"])}


def vdd_to_vss(waves):
    return {"vdd_peak_v": peak(waves["v(vdd)"]), "end_ratio": end_ratio(waves["v(vdd)"])}


@dataclass(frozen=True)
class Mode:
    """Where a zap lands, the cell's nodes in port order, the floating node, the saved nodes, the figures."""
    about: str
    zapped: str
    nodes: str
    floating: str
    ground: str
    saved: tuple
    figures: object


MODES = {
    "hbm_ps": Mode("PAD to VSS", "pad", "pad core vdd 0", "vdd", "0",
                   ("v(pad)", "v(vdd)", "v(core)"), pad_to_vss),
    "hbm_pd": Mode("PAD to VDD", "pad", "pad core 0 vss", "vss", "vss", ("v(pad)", "v(vss)"),
                   pad_to_vdd),
    "hbm_rail": Mode("VDD to VSS", "vdd", "pad core vdd 0", "pad", "0", ("v(vdd)", "v(pad)"),
                     vdd_to_vss),
}


def mode_of(bench):
    if bench not in MODES:
        raise BenchError(f"no HBM bench {bench!r}; the benches are {', '.join(MODES)}")
    return MODES[bench]


def figures(waves, stop_s=STOP_S, bench="hbm_ps"):
    """A bench's peaks, V, and the zapped node's end over its peak, once the zap has run out."""
    mode = mode_of(bench)
    finished(waves, mode.saved, stop_s)
    return mode.figures(waves)


def deck(rise_s, kv, header=None, netlist_path=None, notes=None, bench="hbm_ps"):
    """The zap deck; without a netlist the source discharges into a short."""
    if not (math.isfinite(rise_s) and rise_s > 0 and math.isfinite(kv) and kv > 0):
        raise BenchError(f"an HBM rise of {rise_s:g} s and {kv:g} kV is not a zap")
    mode = mode_of(bench)
    return netlist.render("benches/hbm.spice.j2", header=header, netlist=netlist_path,
                          cell=CELL, notes=notes, bench=bench, mode=mode,
                          volts=f"{kv * 1e3:.6g}", edge=f"{EDGE_S:.6g}",
                          farads=f"{HBM_FARADS:.6g}", ohms=f"{sizing.HBM_OHMS:.6g}",
                          henries=f"{inductance(rise_s):.6g}", step=f"{PRINT_STEP_S:.6g}",
                          stop=f"{window_s(kv):.6g}", max_step=f"{MAX_STEP_S:.6g}", data=WAVEFORMS)


def zap(text, folder):
    """Run a zap deck in the folder and return its waveforms."""
    points = run_deck(text, folder, "points")
    return waveforms(Path(folder) / WAVEFORMS, points)


def bench_figures(bench, header, netlist_path, folder, rise_s, kv=sizing.HBM_KV, ron_scale=1.0):
    """Figures of one zap on the rewritten and reduced copy of the netlist, and the on-resistance scale."""
    # an unknown bench or scale fails before the netlist is read
    mode_of(bench)
    if not (math.isfinite(ron_scale) and ron_scale > 0):
        raise BenchError(f"an on-resistance scale of {ron_scale!r} is not a positive number")
    folder = Path(folder)
    spiceinit(folder)
    ohm_um = sizing.diode_series_ohm_um(ron_scale=ron_scale)
    text, diodes = rewritten(Path(netlist_path).read_text(), ohm_um)
    text, dropped, resistors = reduced(text)
    copy = folder / NETLIST_COPY
    copy.write_text(text)
    print(f"{bench}: {dropped} of {resistors} resistors dropped", file=sys.stderr)
    notes = {"diodes": diodes, "dropped": dropped, "resistors": resistors,
             "ratio": f"{DROP_RATIO:g}", "ron_scale": f"{ron_scale:g}",
             "ohm_um": {kind: f"{value:.4g}" for kind, value in ohm_um.items()}}
    text = deck(rise_s, kv, Path(header).resolve(), copy.resolve(), notes, bench)
    return {**figures(zap(text, folder), window_s(kv), bench), "diode_ron_scale": ron_scale}
