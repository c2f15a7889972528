"""Static leakage of a pad cell: the leak bench's figures and their hand figure.

The bench holds PAD at VSS, VDD/2 and VDD in turn, one operating point
each, and reads the currents that PAD's and VDD's sources deliver. Its log
must show a converged operating point of its own for each bias before any
figure is taken. The hand figure sums Js times area and Jsw times perimeter
of every reverse-biased kit diode, from the kit's own diode cards with
ngspice's temperature terms, and the clamp's off current from one kit
finger at its gate's zero bias.
"""

import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import clamp_sizing, netlist, ngspice, pad_sizing, sweep, tech
from .cells import ain
from .ngspice import SimulationError
from .primitives import clamp_nmos, diode_strip

# PAD's three biases, as fractions of VDD
BIASES = (("vss", 0.0), ("half", 0.5), ("vdd", 1.0))
ABSTOL_A = 1e-15
# PAD is driven straight by its source, so it sits at the bias to rounding
BIAS_TOLERANCE_V = 1e-6
OPERATING_POINT = re.compile(r"^leak_op (?P<bias>[a-z]+) (?P<plot>\S+)\s*$")
PLOT = re.compile(r"^op(?P<number>\d+)$")
# ngspice's words for an operating point that its Newton iteration did not
# find: a singular matrix, failed stepping, the iteration limit, or the
# transient fallback that then makes one
UNCONVERGED = re.compile(r"stepping failed|singular matrix|transient op|iteration limit",
                         re.IGNORECASE)
# Hand figure and bench share the kit's equations, and what parts them (the
# reverse exponential's cubic tail, rounding of a few tenths of a pA in the
# metal network, the row ends' whole drain strips) stays under 2 %. A
# doubled Dn area moves PAD's current at the VDD bias by about 18 %.
HAND_TOLERANCE = 0.10


def biases(vdd):
    """Each bias's name and PAD voltage, V."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise SimulationError(f"a supply of {vdd!r} V holds no biases")
    return [(name, share * vdd) for name, share in BIASES]


def deck(header, netlist_path, cell, vdd):
    return netlist.render("benches/leak.spice.j2", header=header, netlist=netlist_path, cell=cell,
                          vdd=f"{vdd:g}", abstol=f"{ABSTOL_A:g}",
                          biases=[(name, f"{bias:g}") for name, bias in biases(vdd)])


def converged(output, names):
    """Refuse a log unless each bias, in order, made an operating point plot of its own by Newton iteration."""
    for line in output.splitlines():
        if UNCONVERGED.search(line):
            raise SimulationError(f"the operating point did not converge: {line.strip()}")
    found = [match for match in map(OPERATING_POINT.match, (line.strip() for line in
                                                           output.splitlines())) if match]
    if [match["bias"] for match in found] != list(names):
        raise SimulationError(f"the log holds operating points for {[m['bias'] for m in found]}, "
                              f"not {list(names)}")
    plots = [PLOT.match(match["plot"]) for match in found]
    if not all(plots):
        raise SimulationError(f"an operating point left the plots "
                              f"{[match['plot'] for match in found]}")
    numbers = [int(plot["number"]) for plot in plots]
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise SimulationError(f"the operating points share or reuse the plots "
                              f"{[match['plot'] for match in found]}")


def largest_magnitude(values):
    """The signed value of largest magnitude, the first of equals."""
    values = list(values)
    if not values:
        raise SimulationError("no current to pick from")
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"currents of {values} A are not all finite")
    return max(values, key=abs)


def largest_a(currents, node):
    """A node's largest current magnitude over the three biases, A."""
    return abs(largest_magnitude(currents[f"{node}_a_{name}"] for name, _ in BIASES))


def figures(output, vdd):
    """The bench's figures from its log: the largest PAD and VDD currents, uA and A, and each bias's."""
    held = biases(vdd)
    converged(output, [name for name, _ in held])
    each = {}
    for name, bias in held:
        pad_v = ngspice.parse(output, f"pad_v_{name}")
        if not abs(pad_v - bias) <= BIAS_TOLERANCE_V:
            raise SimulationError(f"PAD sits at {pad_v:g} V at the {name} bias, not {bias:g} V")
        for node in ("pad", "vdd"):
            each[f"{node}_a_{name}"] = ngspice.parse(output, f"{node}_a_{name}")
    pad_a, vdd_a = largest_a(each, "pad"), largest_a(each, "vdd")
    return {"pad_ua": pad_a * 1e6, "vdd_ua": vdd_a * 1e6, "pad_a": pad_a, "vdd_a": vdd_a, **each}


def bench(header, copy, cell, vdd, folder):
    """Run the leak deck on a prepared copy of the netlist and return its figures."""
    text = deck(header, copy, cell, vdd)
    return figures(ngspice.checked_output(text, folder, "bench"), vdd)


# hand figure

# ngspice's default gmin, which it places across every junction; no bench or
# kit setting changes it
GMIN_S = 1e-12
CARD_PARAMETERS = {"js": "js", "jsw": "jsw", "n": "n", "eg": "eg", "xti": "xti", "tref": "tref_c"}
ASSIGNMENT = re.compile(r"(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\{[^}]*\}|[^\s=]+)")
BARE = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", re.IGNORECASE)
FINGER_OFF_TEMPLATE = "probes/off_current.spice.j2"


class LeakError(ValueError):
    pass


def diode_models():
    """The kit's diode cards, which the model library includes at every corner."""
    return tech.kit_path() / "libs.tech" / "combined" / "continuous" / "models_diodes.spice"


def card_lines(text):
    """Lines of a model file with comments dropped and '+' continuations joined on."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def kit_junction(kind, path=None):
    """The saturation terms of a kit diode's card (js, jsw, n, eg, xti, tref) as pad_sizing takes them."""
    path = Path(path) if path else diode_models()
    if not path.is_file():
        raise LeakError(f"no kit diode models at {path}")
    device = diode_strip.kit_device(kind)
    inside = False
    card = None
    for line in card_lines(path.read_text(errors="replace")):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1:2] == [device]:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword == ".model" and len(tokens) > 2 and tokens[2].lower() == "d":
            if card is not None:
                raise LeakError(f"{device} in {path} holds two diode cards")
            card = line
    if card is None:
        raise LeakError(f"{path} holds no diode card of {device}")
    values = {match["name"].lower(): match["value"] for match in ASSIGNMENT.finditer(card)}
    model = {}
    for name, key in CARD_PARAMETERS.items():
        text = values.get(name)
        if text is None or not BARE.fullmatch(text):
            raise LeakError(f"the card of {device} in {path} gives {name} as {text!r}, not a number")
        model[key] = float(text)
    if "ns" in values:
        raise LeakError(f"the card of {device} sets its edge's emission coefficient, which the "
                        "hand figure takes as 1")
    return model


def kit_cards():
    """The saturation terms of both kit diodes, by kind."""
    return {kind: kit_junction(kind) for kind in ("p", "n")}


def reverse_a(model, area_um2, perimeter_um, temp_c, reverse_v):
    """Current of a kit diode reverse-biased by reverse_v, A, its area and edge parts."""
    area_a, edge_a = pad_sizing.saturation_parts(area_um2, perimeter_um, temp_c, model)
    thermal = pad_sizing.thermal_v(temp_c)
    return (area_a * -math.expm1(-reverse_v / (model["n"] * thermal)),
            edge_a * -math.expm1(-reverse_v / thermal))


def finger_diffusion():
    """Area (um2) and perimeter (um) of a clamp finger's share of a shared drain strip.

    Magic gives each finger half the strip's area, and its long edge with
    the strip's two short edges as perimeter.
    """
    width_um = clamp_sizing.FINGER_W_NM / 1000
    share_um = clamp_nmos.SD_NM / 2 / 1000
    return width_um * share_um, width_um + 2 * share_um


def finger_off_a(process, temp_c, vdd):
    """Drain current of one clamp finger with its gate at its source and its drain at VDD, A."""
    area_um2, perimeter_um = finger_diffusion()
    deck = netlist.render(FINGER_OFF_TEMPLATE, models=tech.model_library(), process=process,
                          temp=f"{temp_c:g}", vds=f"{vdd:g}", abstol=f"{ABSTOL_A:g}",
                          w_um=netlist.microns(clamp_sizing.FINGER_W_NM),
                          l_um=netlist.microns(clamp_sizing.FINGER_L_NM),
                          ad=f"{area_um2:.6g}", pd=f"{perimeter_um:.6g}")
    return ngspice.run(deck, "off_a")


def hand_currents(diodes, cards, temp_c, vdd, clamp_a, gmin_s=GMIN_S):
    """Each bias's PAD and VDD current into the cell, A, and the parts of each.

    CORE follows PAD through Riso at DC, so the secondaries sit at PAD's
    bias. Each diode carries its reverse current and ngspice's gmin times
    its reverse bias, from its cathode's port into its anode's.
    """
    if not (math.isfinite(clamp_a) and math.isfinite(gmin_s) and gmin_s >= 0):
        raise LeakError(f"a clamp current of {clamp_a!r} A and gmin of {gmin_s!r} S")
    figures, parts = {}, {}
    for name, bias in biases(vdd):
        volts = {"PAD": bias, "CORE": bias, "VDD": vdd, "VSS": 0.0}
        into = {node: 0.0 for node in volts}
        split = {"junction_pad": 0.0, "junction_vdd": 0.0, "gmin_pad": 0.0, "gmin_vdd": 0.0}
        for diode in diodes:
            reverse = volts[diode["cathode"]] - volts[diode["anode"]]
            if reverse < 0:
                raise LeakError(f"{diode['name']} is forward-biased by {-reverse:g} V at the "
                                f"{name} bias")
            junction = sum(reverse_a(cards[diode["kind"]], diode["area_um2"],
                                     diode["perimeter_um"], temp_c, reverse))
            shunt = gmin_s * reverse
            into[diode["cathode"]] += junction + shunt
            into[diode["anode"]] -= junction + shunt
            for node, port in (("pad", ("PAD", "CORE")), ("vdd", ("VDD",))):
                sign = (diode["cathode"] in port) - (diode["anode"] in port)
                split[f"junction_{node}"] += sign * junction
                split[f"gmin_{node}"] += sign * shunt
        figures[f"pad_a_{name}"] = into["PAD"] + into["CORE"]
        figures[f"vdd_a_{name}"] = into["VDD"] + clamp_a
        parts[name] = {**split, "clamp_vdd": clamp_a}
    return figures, parts


def slot_diodes():
    return netlist.pad_diodes(ain.pad_cell())


def hand_figures(process, temp_c, vdd, diodes=None, cards=None):
    """The slot's hand figure at a corner: each bias's currents, A, and their parts."""
    diodes = diodes if diodes is not None else slot_diodes()
    cards = cards or kit_cards()
    clamp_a = clamp_sizing.clamp().fingers * finger_off_a(process, temp_c, vdd)
    return hand_currents(diodes, cards, temp_c, vdd, clamp_a)


def deviations(hand, bench):
    """Each of the hand figure's currents' relative deviation of the bench's from it."""
    if not hand:
        raise LeakError("no hand figure to compare")
    changes = {}
    for name, expected in hand.items():
        if name not in bench:
            raise LeakError(f"the bench gives no {name}")
        found = bench[name]
        if not (math.isfinite(expected) and math.isfinite(found) and expected != 0):
            raise LeakError(f"{name} of {expected!r} A in the hand figure and {found!r} A on "
                            "the bench gives no relative deviation")
        changes[name] = found / expected - 1
    return changes


def agree(changes, tolerance=HAND_TOLERANCE):
    """True when every current is within the tolerance of its hand figure and of its sign."""
    if not (math.isfinite(tolerance) and 0 < tolerance < 1):
        raise LeakError(f"a tolerance of {tolerance!r} is not a fraction")
    if not changes:
        raise LeakError("no deviation to judge")
    return all(abs(change) <= tolerance for change in changes.values())


def leak_temps(path=None):
    """The temperatures at which the specification's leak rows hold, C."""
    path = Path(path) if path else sweep.LIMITS
    with open(path, "rb") as handle:
        rows = [row for row in tomllib.load(handle).get("spec", [])
                if str(row.get("figure", "")).startswith("leak.")]
    if not rows:
        raise LeakError(f"{path} holds no leak row")
    temps = set()
    for row in rows:
        values = row.get("at", {}).get("temp")
        if not isinstance(values, list) or not values:
            raise LeakError(f"the row {row.get('name')} in {path} names no temperatures")
        temps.update(float(value) for value in values)
    return sorted(temps)


def points(path=None):
    """Each process, supply and temperature that the leak rows reach, once."""
    found = []
    for corner in sweep.corners(path or sweep.LIMITS):
        for temp_c in leak_temps(path):
            point = (corner.process, corner.vdd, temp_c)
            if point not in found:
                found.append(point)
    return found


def report_line(point, figures, parts):
    process, vdd, temp_c = point
    pad, supply = largest_a(figures, "pad"), largest_a(figures, "vdd")
    junction = max(abs(part["junction_pad"]) for part in parts.values())
    shunt = max(abs(part["gmin_pad"]) for part in parts.values())
    clamp_a = next(iter(parts.values()))["clamp_vdd"]
    # the finger probe carries gmin across its drain junction too
    drains = clamp_sizing.clamp().fingers * GMIN_S * vdd
    return (f"{process} {vdd:g} V {temp_c:g} C: PAD {pad:.4g} A (junctions {junction:.3g} A, "
            f"gmin {shunt:.3g} A), VDD {supply:.4g} A (clamp {clamp_a:.4g} A, of which gmin "
            f"across the drains {drains:.3g} A)")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m gasketpad.leak", file=sys.stderr)
        return 2
    try:
        diodes = slot_diodes()
        cards = kit_cards()
        reached = points()
        workers = max(1, min(len(reached), len(os.sched_getaffinity(0))))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = [pool.submit(hand_figures, process, temp_c, vdd, diodes, cards)
                    for process, vdd, temp_c in reached]
            results = [run.result() for run in runs]
    except (LeakError, SimulationError, tech.KitError, sweep.SweepError, OSError) as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    print("hand figure of the slot's static leakage, largest over PAD at VSS, VDD/2 and VDD")
    for point, (figures, parts) in zip(reached, results):
        print(report_line(point, figures, parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
