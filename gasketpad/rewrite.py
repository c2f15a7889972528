"""Rewrites of an extracted netlist for the benches: the kit diodes' rs_int, their wells and the reduction."""

import math
import re

from .primitives import diode_strip

DIODES = ("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")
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


class BenchError(RuntimeError):
    pass


def joined_lines(text):
    """Netlist lines with their '+' continuations joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def rs_int_zero(text):
    """The netlist with rs_int=0 on every kit diode instance, and the count of them."""
    lines = []
    count = 0
    for line in joined_lines(text):
        tokens = line.split()
        if tokens and tokens[0][:1] in "Xx" and any(token in DIODES for token in tokens):
            if any(token.lower().startswith("rs_int") for token in tokens):
                raise BenchError(f"a diode already sets rs_int: {line.strip()}")
            line = f"{line} rs_int=0"
            count += 1
        lines.append(line)
    if not count:
        raise BenchError("no kit diode instance in the netlist to rewrite")
    return "\n".join(lines) + "\n", count


def subcircuit(lines):
    """Name and ports of the netlist's one .subckt."""
    found = [line.split()[1:] for line in lines
             if line.split()[:1] == [".subckt"] and len(line.split()) > 1]
    if len(found) != 1:
        raise BenchError(f"expected one .subckt in the netlist, found {len(found)}")
    return found[0][0], found[0][1:]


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


def rewritten(text, ohm_um):
    """The netlist with rs_int=0 on each kit diode and its well joined to its port, and the diode count."""
    text, _ = rs_int_zero(text)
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
