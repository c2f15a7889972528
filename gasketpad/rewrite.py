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
DROP_RATIO = 1e-3
CLAMP_FET = "sky130_fd_pr__nfet_01v8"
# a shared diffusion strip's two terminals are about 5.5 Ohm apart, a
# finger's terminal to its metal about 25 Ohm
ROW_LINK_OHMS = 10.0
# each run of equal fingers along a row becomes one instance
LUMP_FINGERS = None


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


class Parts:
    """Union-find over nodes, for the parts of a net that resistors join."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent.get(node, node)
        return root

    def join(self, first, second):
        """Join two nodes' parts; False when they were one part already."""
        first, second = self.find(first), self.find(second)
        if first == second:
            return False
        self.parent[second] = first
        return True


def reduced(text, ratio=DROP_RATIO):
    """The netlist less every resistor under `ratio` of the resistor conductance at both of its nodes.

    Node totals are taken on the whole netlist before any resistor is
    dropped, each node within its own subcircuit. A resistor that alone
    joins two parts of a net that the kept resistors leave apart is kept
    back, the strongest first, so no net is split. Returns the netlist, the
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
    parts = Parts()
    for index, (first, second, _) in resistors.items():
        if index not in dropped:
            parts.join(first, second)
    for index in sorted(dropped, key=lambda index: (-resistors[index][2], index)):
        first, second, _ = resistors[index]
        if parts.join(first, second):
            dropped.discard(index)
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(kept) + "\n", len(dropped), len(resistors)


def instance_nodes(tokens):
    """The node tokens of an element line: two for R and C, all before the model for X."""
    kind = tokens[0][:1].lower()
    if kind in "rcl":
        return range(1, 3)
    if kind == "x":
        named = [index for index, token in enumerate(tokens) if "=" in token]
        model = (named[0] if named else len(tokens)) - 1
        return range(1, model)
    return range(0)


def finger_rows(lines, model):
    """The rows of an array of `model` fingers, each a list of line indices in order.

    Magic splits each diffusion strip that two fingers share into one
    terminal of each, joined by the strip's resistor, so two fingers are
    neighbours in a row where a resistor under ROW_LINK_OHMS joins their
    terminals. A finger with more than two neighbours is no row's.
    """
    fingers = {index: line.split() for index, line in enumerate(lines)
               if line.split()[:1] and line.split()[0][:1] in "Xx" and model in line.split()}
    owners = {}
    for index, tokens in fingers.items():
        for position in instance_nodes(tokens):
            owners.setdefault(tokens[position].lower(), set()).add(index)
    neighbours = {index: set() for index in fingers}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][:1] not in "Rr":
            continue
        first, second, conductance = resistor(tokens)
        if not 1 / conductance < ROW_LINK_OHMS:
            continue
        for one in owners.get(first, ()):
            for other in owners.get(second, ()):
                if one != other:
                    neighbours[one].add(other)
                    neighbours[other].add(one)
    crowded = [index for index, near in neighbours.items() if len(near) > 2]
    if crowded:
        raise BenchError(f"{fingers[crowded[0]][0]} has {len(neighbours[crowded[0]])} neighbouring "
                         f"fingers, so the {model} fingers lie in no rows")
    rows, placed = [], set()
    for start in sorted(fingers):
        if start in placed or len(neighbours[start]) == 2:
            continue
        row, current = [start], start
        placed.add(start)
        while True:
            ahead = sorted(neighbours[current] - placed)
            if not ahead:
                break
            current = ahead[0]
            row.append(current)
            placed.add(current)
        rows.append(row)
    if len(placed) != len(fingers):
        raise BenchError(f"{len(fingers) - len(placed)} {model} fingers lie in a closed ring, not a row")
    return rows, fingers


# a kit fet's drain and source parameters, exchanged where a finger is mirrored
SIDE_PARAMETERS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


def net_of(node):
    return node.lower().split("__")[0]


def aligned(first, other):
    """The other finger's drain, gate, source and bulk nodes and parameters in the first's order.

    Neighbouring fingers are mirrored, a drain where the other has its
    source, so the two sides are matched by their nets.
    """
    if net_of(first[1]) == net_of(first[3]):
        raise BenchError(f"{first[0]} has its drain and source on one net")
    sides = (other[1], other[3])
    if (net_of(other[1]), net_of(other[3])) == (net_of(first[3]), net_of(first[1])):
        sides = sides[::-1]
    elif (net_of(other[1]), net_of(other[3])) != (net_of(first[1]), net_of(first[3])):
        raise BenchError(f"{other[0]} joins other nets than {first[0]}")
    if net_of(other[2]) != net_of(first[2]) or net_of(other[4]) != net_of(first[4]):
        raise BenchError(f"{other[0]} joins other nets than {first[0]}")
    swapped = sides[0] != other[1]
    parameters = {}
    for token in other[6:]:
        name, _, value = token.partition("=")
        name = name.lower()
        parameters[SIDE_PARAMETERS.get(name, name) if swapped else name] = value
    return (sides[0], other[2], sides[1], other[4]), parameters


def parameters_of(tokens):
    return {token.partition("=")[0].lower(): token.partition("=")[2] for token in tokens[6:]}


def lumped(text, model=CLAMP_FET, fingers=LUMP_FINGERS):
    """The netlist with each row of `model` fingers lumped `fingers` at a time into one instance.

    Along each row, runs of fingers with equal parameters are taken
    `fingers` at a time (the whole run when `fingers` is None). A group becomes one instance with m set to its
    count, the group's drains, gates, sources and bulks each merged into
    one node, with the resistors between merged nodes dropped; only nodes
    of one net are ever merged. Returns the netlist, the count of fingers
    and the count of instances.
    """
    if fingers is None:
        fingers = math.inf
    elif not (isinstance(fingers, int) and not isinstance(fingers, bool) and fingers >= 1):
        raise BenchError(f"{fingers!r} fingers to an instance is no lumping")
    lines = joined_lines(text)
    _, ports = subcircuit(lines)
    ports = {port.lower() for port in ports}
    rows, found = finger_rows(lines, model)
    for tokens in found.values():
        if len(tokens) < 6 or tokens[5] != model:
            raise BenchError(f"a {model} finger not written as name, d, g, s, b, model: "
                             f"{' '.join(tokens)}")
        if "m" in parameters_of(tokens):
            raise BenchError(f"{tokens[0]} already sets m")
    parts = Parts()

    def merge(one, other):
        one, other = parts.find(one.lower()), parts.find(other.lower())
        if one == other:
            return
        if other in ports:
            one, other = other, one
        parts.parent[other] = one

    gone = set()
    instances = 0
    for row in rows:
        groups = []
        for index in row:
            if groups and len(groups[-1]) < fingers:
                _, parameters = aligned(found[groups[-1][0]], found[index])
                if parameters == parameters_of(found[groups[-1][0]]):
                    groups[-1].append(index)
                    continue
            groups.append([index])
        for group in groups:
            first = found[group[0]]
            for index in group[1:]:
                nodes, _ = aligned(first, found[index])
                for position, node in zip((1, 2, 3, 4), nodes):
                    merge(first[position], node)
                gone.add(index)
            first.append(f"m={len(group)}")
            instances += 1
    written = []
    for index, line in enumerate(lines):
        if index in gone:
            continue
        tokens = found.get(index) or line.split()
        if not tokens or tokens[0][:1] not in "RrCcXxLl":
            written.append(line)
            continue
        for position in instance_nodes(tokens):
            root = parts.find(tokens[position].lower())
            if root != tokens[position].lower():
                tokens[position] = root
        if tokens[0][:1] in "Rr" and tokens[1].lower() == tokens[2].lower():
            continue
        written.append(" ".join(tokens))
    return "\n".join(written) + "\n", len(found), instances
