"""ngspice probes that hold figures of the hand analysis to the kit model."""

import math
import re
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import benches, clamp_sizing, hbm, netlist, ngspice, rewrite, slot_budget, tech
from .build import write_cell
from .magic import signoff_extract
from .cells import ain_top, clamp
from .ngspice import SimulationError, run
from .primitives import diode_strip
from .ringcheck import DRAWN
from .sweep import Corner, corner_files

TOLERANCE = 0.20
# tight enough to catch the gate load's sides swapped (1.15) or Ctimer halved (0.86)
COUPLING_TOLERANCE = 0.05
EXTRACTED = netlist.ROOT / "build" / "extracted" / "gp_clamp_fet.spice"
EXTRACTED_CLAMP = netlist.ROOT / "build" / "extracted" / "gp_clamp.spice"
# above the bias network's corner, below the gate distribution's
AC_FREQUENCY = 10e6


def drain_deck(vgs, vds, temp_c=27.0, process="tt", w_nm=clamp_sizing.FINGER_W_NM,
               l_nm=clamp_sizing.FINGER_L_NM):
    return netlist.render("probes/drain_current.spice.j2", models=tech.model_library(),
                          process=process, temp=temp_c, vgs=f"{vgs:.4f}", vds=f"{vds:.4f}",
                          w_um=netlist.microns(w_nm), l_um=netlist.microns(l_nm))


def simulate_drain(vgs, vds, temp_c=27.0, process="tt"):
    return run(drain_deck(vgs, vds, temp_c, process), "id_per_um")


def gate_deck(bar_ohms, row_farads, sections=40):
    tau = bar_ohms * row_farads
    return netlist.render("probes/gate_ladder.spice.j2", sections=sections,
                          section_ohms=f"{bar_ohms / sections:.6g}",
                          section_farads=f"{row_farads / sections:.6g}",
                          step=f"{tau / 2000:.4g}", stop=f"{tau * 4:.4g}")


def bin_step(process="ss", temp_c=85.0):
    """The kit's current per um at the sizing bias, A, at the drawn length and just under it in the shorter bin."""
    size = clamp_sizing.clamp()
    drawn = simulate_drain(size.vgs, size.vds, temp_c, process)
    shorter = run(drain_deck(size.vgs, size.vds, temp_c, process,
                             l_nm=clamp_sizing.SHORTER_BIN_L_NM), "id_per_um")
    return drawn, shorter


def checked_bin_step(drawn, shorter):
    """The step between the bins at the drawn length, if the sizing's derating covers it."""
    if not (math.isfinite(drawn) and math.isfinite(shorter) and drawn > 0 and shorter > 0):
        raise SimulationError(f"drain currents of {drawn} and {shorter} A per um")
    step = drawn / shorter
    if not step <= clamp_sizing.BIN_DERATING:
        raise SimulationError(f"the kit's bins step by {step:.4f} at the drawn length, over the "
                              f"derating of {clamp_sizing.BIN_DERATING}")
    return step


def checked_margin(hand, kit):
    """The margin that the fit asks for, if the sizing's model margin covers it."""
    if not (math.isfinite(hand) and math.isfinite(kit) and hand > 0 and kit > 0):
        raise SimulationError(f"a hand current of {hand} A against {kit} A in the kit")
    needed = hand / kit * clamp_sizing.BIN_DERATING * clamp_sizing.WIRING_MARGIN
    if not needed <= clamp_sizing.MODEL_MARGIN:
        raise SimulationError(f"the fit asks for a model margin of {needed:.4f}, over "
                              f"{clamp_sizing.MODEL_MARGIN}")
    return needed


def simulate_gate(bar_ohms, row_farads):
    return run(gate_deck(bar_ohms, row_farads), "elmore_ns") * 1e-9


def agree(hand, simulated, tolerance=TOLERANCE):
    """Hand over simulated; fails when they differ by more than the tolerance."""
    if not (math.isfinite(hand) and math.isfinite(simulated)):
        raise SimulationError(f"non-finite figure: hand {hand}, simulated {simulated}")
    if not (simulated > 0 and hand > 0):
        raise SimulationError(f"non-positive figure: hand {hand}, simulated {simulated}")
    ratio = hand / simulated
    if not abs(ratio - 1.0) <= tolerance:
        raise SimulationError(f"hand {hand:.4e} and simulated {simulated:.4e} "
                              f"differ by {100 * (ratio - 1):+.1f} %")
    return ratio


# how far a zap budget may read over its bench
BUDGET_OVER = 0.25


def budget_covers(hand, bench, over=BUDGET_OVER):
    """Hand budget over its bench point; fails when the budget reads under the bench or past it by more than over."""
    if not (math.isfinite(hand) and math.isfinite(bench) and math.isfinite(over)):
        raise SimulationError(f"non-finite figure: hand {hand}, bench {bench}, over {over}")
    if not (bench > 0 and hand > 0):
        raise SimulationError(f"non-positive figure: hand {hand}, bench {bench}")
    if over < 0:
        raise SimulationError(f"a negative allowance of {over} over the bench")
    if not bench <= hand <= (1 + over) * bench:
        raise SimulationError(f"hand {hand:.4e} reads {100 * (hand / bench - 1):+.1f} % against "
                              f"the bench's {bench:.4e}, outside 0 to +{100 * over:.0f} %")
    return hand / bench


def compare_drain(process="tt", temp_c=27.0):
    """The hand analysis's bias point, simulated at one corner."""
    size = clamp_sizing.clamp()
    hand = clamp_sizing.drain_current_per_um(size.vgs, temp_c, process)
    simulated = simulate_drain(size.vgs, size.vds, temp_c, process)
    return hand, simulated, agree(hand, simulated)


def compare_gate():
    """Elmore delay of one row's gate bar: hand R C / 8 against a ladder."""
    path = clamp_sizing.clamp_path(clamp_sizing.clamp())
    hand = path.gate_tau_ns * 1e-9
    simulated = simulate_gate(path.bar_ohms, path.row_gate_pf * 1e-12)
    return hand, simulated, agree(hand, simulated)


def coupling_points():
    """Ctimer values at which the extracted gate's coupling is probed, by figure name."""
    low, _ = clamp_sizing.timer_capacitors()
    return [("coupling_nominal", clamp_sizing.CTIMER_PF), ("coupling_low", low)]


def extracted_deck(netlist_path, size):
    return netlist.render("probes/clamp_extracted.spice.j2", models=tech.model_library(),
                          extracted=Path(netlist_path).resolve(), process=size.process,
                          temp=size.temp_c, vds=f"{size.vds:.4f}", vgs=f"{size.vgs:.4f}",
                          fingers=size.fingers, w_um=netlist.microns(size.finger_w_nm),
                          l_um=netlist.microns(size.finger_l_nm),
                          ctimers=[(name, f"{ctimer:.4f}") for name, ctimer in coupling_points()],
                          frequency=f"{AC_FREQUENCY:.4g}")


@dataclass(frozen=True)
class ExtractedProbe:
    extracted_a: float
    schematic_a: float
    gate_v: float
    coupling: dict


def probe_extracted(netlist_path=EXTRACTED, size=None):
    """Extracted and schematic clamp currents at the sizing bias, and the extracted gate's coupling."""
    size = size or clamp_sizing.clamp()
    if not Path(netlist_path).is_file():
        raise FileNotFoundError(f"no extracted netlist at {netlist_path}; run make extract first")
    names = [name for name, _ in coupling_points()]
    values = run(extracted_deck(netlist_path, size), "extracted_a", "schematic_a",
                 "extracted_gate_v", *names)
    return ExtractedProbe(values[0], values[1], values[2], dict(zip(names, values[3:])))


def compare_extracted(probe, size=None):
    """Hand clamp current with its drawn resistance against the extracted cell."""
    size = size or clamp_sizing.clamp()
    hand = clamp_sizing.clamp_current(size, size.vds, size.vgs)
    return hand, probe.extracted_a, agree(hand, probe.extracted_a)


def row_copy(rows, folder, fingers_per_row=None):
    """gp_clamp_fet at another row count, laid out and extracted by signoff in a copy of the project.

    The copy in `folder` holds the sign-off configuration, the cell's GDS and
    its schematic at that size, and nothing else of the project. Returns the
    extracted netlist and the clamp record it was drawn from.
    """
    size = clamp_sizing.sized(rows, fingers_per_row or clamp_sizing.clamp().fingers_per_row)
    folder = Path(folder)
    shutil.copytree(netlist.ROOT / "signoff", folder / "signoff")
    (folder / "cells").mkdir(parents=True)
    (folder / "cells" / "gp_clamp_fet.spice").write_text(netlist.clamp_fet(size))
    layout, _, _ = clamp.clamp_fet(size)
    write_cell(layout, folder / "build")
    try:
        extracted = signoff_extract(folder, "gp_clamp_fet")
    except RuntimeError as problem:
        raise SimulationError(f"the copy at {rows} rows: {problem}") from None
    return extracted, size


def compare_coupling(probe, size=None):
    """Hand coupling of the drawn gate against the AC run, by figure name: (hand, simulated, ratio)."""
    size = size or clamp_sizing.clamp()
    compared = {}
    for name, ctimer in coupling_points():
        hand = clamp_sizing.coupling(ctimer, size.width_um, size.finger_l_nm)
        simulated = probe.coupling[name]
        compared[name] = (hand, simulated, agree(hand, simulated, COUPLING_TOLERANCE))
    return compared


def device_current(vds, coupling=None):
    """The clamp's devices alone in the kit model, the gate at the low coupling by default."""
    size = clamp_sizing.clamp()
    coupling = size.coupling_low if coupling is None else coupling
    return size.width_um * simulate_drain(coupling * vds, vds, size.temp_c, size.process)


def extracted_file(netlist_path):
    if not Path(netlist_path).is_file():
        raise FileNotFoundError(f"no netlist at {netlist_path}; run make extract first")
    return Path(netlist_path).resolve()


def timer_deck(netlist_path, process="tt", temp_c=27.0, vdd=2.5):
    stop_s = 3 * clamp_sizing.timer().constant_us["nom"] * 1e-6
    return netlist.render("probes/clamp_timer.spice.j2", models=tech.model_library(),
                          extracted=extracted_file(netlist_path), process=process, temp=temp_c,
                          vdd=f"{vdd:.3f}", rise="2n", settle="6n", stop=f"{stop_s:.4g}",
                          max_step="20n")


def probe_timer(netlist_path=EXTRACTED_CLAMP):
    """Coupling and timer constant of the extracted gp_clamp at tt, 27 C, nominal R and C."""
    deck = timer_deck(netlist_path)
    coupling, timer_us, last_us = run(deck, "coupling", "timer_us", "last_time_us")
    stop_us = 3 * clamp_sizing.timer().constant_us["nom"]
    ngspice.reached(last_us * 1e-6, stop_us * 1e-6, 1e-3)
    return coupling, timer_us


def compare_timer(coupling, timer_us):
    """Hand coupling and timer constant at nominal R and C against the simulated ones."""
    size = clamp_sizing.clamp()
    hand_coupling = clamp_sizing.coupling(clamp_sizing.CTIMER_PF, size.width_um, size.finger_l_nm)
    hand_timer = clamp_sizing.timer(size).constant_us["nom"]
    return {"coupling": (hand_coupling, coupling,
                         agree(hand_coupling, coupling, COUPLING_TOLERANCE)),
            "timer_us": (hand_timer, timer_us, agree(hand_timer, timer_us))}


SCHEMATICS = [netlist.ROOT / "cells" / "gp_clamp.spice", netlist.ROOT / "cells" / "gp_clamp_fet.spice"]


def glitch_probe(netlists=None, process="ss", temp_c=-40.0, vdd=1.62):
    """The glitch bench at one point with nominal R and C, on the committed schematics by default."""
    probe = {"models": tech.model_library(), "process": process, "temp": temp_c, "vdd": vdd,
             "includes": [extracted_file(path) for path in netlists or SCHEMATICS]}
    return run(netlist.bench("glitch", probe), "clamp_peak_a", "gate_v", "glitch_charge_c",
               "last_time_ns")


def glitch_floor_a(gate_v, temp_c=-40.0):
    """The timer's own current on the flat top, Vgate over Rtimer, A.

    With the clamp off, nearly all of the gate's capacitance (Ctimer and the
    overlaps) ties it to VDD, so the supply carries nearly all of the current
    that Rtimer draws from the gate.
    """
    timer_size = clamp_sizing.timer()
    ohms = clamp_sizing.rtimer_ohms(timer_size.rtimer_length_nm, timer_size.segments, "nom", temp_c)
    return gate_v / ohms


def diode_leak_a(netlist_path, rewritten, process="tt", temp_c=27.0, vdd=1.8):
    """PAD current of the diode pair fixture with PAD at VDD/2, with or without the rs_int rewrite."""
    source = Path(netlist_path)
    with tempfile.TemporaryDirectory(prefix="gasketpad-leak-") as folder:
        copy = Path(folder) / "pair.spice"
        copy.write_text(rewrite.rs_int_zero(source.read_text())[0] if rewritten
                        else source.read_text())
        deck = netlist.render("probes/diode_leak.spice.j2", models=tech.model_library(),
                              netlist=copy, process=process, temp=temp_c, vdd=f"{vdd:g}",
                              pad=f"{vdd / 2:g}")
        return run(deck, "pad_a")


def corner_header(folder, process, temp_c, res=None, cap=None):
    """A model header as a sign-off corner has it, with the batch runner's corner files."""
    lines = [f".lib {tech.model_library()} {process}"]
    corner = Corner("probe", process, 0.0, temp_c, res, cap)
    lines += [f".include {path}" for path in corner_files(corner)]
    lines.append(f".temp {temp_c:g}")
    header = Path(folder) / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return header


EXTRACTED_PAD = netlist.ROOT / "build" / "extracted" / "gp_ain.spice"


def pad_bench(bench, netlist_path=EXTRACTED_PAD, process="ss", temp_c=85.0, vdd=1.62, res="high",
              cap="high"):
    """A gp_ain command bench at one corner, on the extracted netlist by default."""
    source = extracted_file(netlist_path)
    with tempfile.TemporaryDirectory(prefix=f"gasketpad-{bench}-") as folder:
        header = corner_header(folder, process, temp_c, res, cap)
        return benches.BENCHES[bench](header, source, vdd, folder)


EXTRACTED_SLOT = netlist.ROOT / "build" / "extracted" / "gp_ain_top.spice"


def zap_waves(bench, folder, rise_s=clamp_sizing.HBM_RISE_NS * 1e-9, netlist_path=EXTRACTED_SLOT,
              process="ss", temp_c=85.0, res="high", cap="high", ron_scale=1.0,
              reduction=hbm.BENCH_REDUCTION):
    """An HBM bench at one corner on the extracted slot in the given folder: its figures and its waveforms."""
    source = extracted_file(netlist_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(folder, process, temp_c, res, cap)
    figures = hbm.bench_figures(bench, header, source, folder, rise_s, ron_scale=ron_scale,
                                reduction=reduction)
    return figures, ngspice.waveforms(folder / hbm.WAVEFORMS)


def leak_bench(folder, process="ff", temp_c=85.0, vdd=1.98, res="low", cap="low",
               netlist_path=EXTRACTED_SLOT, reduction=hbm.BENCH_REDUCTION):
    """The leak bench at one corner on the extracted slot, in the given folder: its figures."""
    source = extracted_file(netlist_path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(folder, process, temp_c, res, cap)
    return benches.leakage(header, source, vdd, folder, reduction)


def node_difference(waves, high, low):
    """One saved node less another at every time point, V."""
    for name in (high, low):
        if name not in waves:
            raise SimulationError(f"no {name} among the waveforms")
    first, second = waves[high], waves[low]
    if not first or len(first) != len(second):
        raise SimulationError(f"{high} holds {len(first)} points and {low} {len(second)}")
    values = [one - other for one, other in zip(first, second)]
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{high} less {low} is not finite at every point")
    return values


def largest_difference(waves, high="v(pad)", low="v(core)"):
    return max(node_difference(waves, high, low))


def difference_at_peak(waves, high="v(pad)", low="v(core)", current="i(lhbm)"):
    """One node less another when the zap current is largest, V."""
    values = node_difference(waves, high, low)
    if current not in waves or len(waves[current]) != len(values):
        raise SimulationError(f"no {current} of {len(values)} points among the waveforms")
    if not all(math.isfinite(value) for value in waves[current]):
        raise SimulationError(f"{current} is not finite at every point")
    peak = max(range(len(values)), key=lambda index: waves[current][index])
    return values[peak]


def junction_probe(current_a, area_um2, perimeter_um, temp_c, kind="p"):
    """Forward drop of one kit diode (p+ in n-well, or n+ in p-well for kind n) at a forced current, V."""
    deck = netlist.render("probes/junction.spice.j2", models=tech.model_library(),
                          device=diode_strip.kit_device(kind),
                          temp=f"{temp_c:g}", current=f"{current_a:.6g}",
                          area=f"{area_um2:.6g}", perim=f"{perimeter_um:.6g}")
    return run(deck, "junction_v")


@dataclass(frozen=True)
class PadSide:
    ohms: float
    junction_v: float
    share: float


def dp_strips(text):
    """Dp's strips in the HBM rewrite of the slot: anode, well, and the Ohm from the well to VDD."""
    lines = [line.split() for line in text.splitlines()]
    joins = {tokens[0]: tokens for tokens in lines if tokens[:1] and tokens[0].startswith("Rhbm_")}
    strips = []
    for tokens in lines:
        if (len(tokens) > 3 and tokens[0][:1] in "Xx" and tokens[3] == rewrite.P_DIODE
                and tokens[1].upper().startswith("PAD__")):
            join = joins.get(f"Rhbm_{tokens[0]}")
            if join is None or len(join) != 4 or join[1] != tokens[2]:
                raise SimulationError(f"no resistor joins the well of {tokens[0]} to its port")
            strips.append((tokens[1], tokens[2], join[3]))
    if not strips:
        raise SimulationError("no p+ diode on PAD in the slot")
    return strips


def pad_side_probe(netlist_path=EXTRACTED_SLOT, current_a=clamp_sizing.HBM_PEAK_A, process="ss",
                   temp_c=85.0):
    """PAD to Dp's anode nodes, Ohm, Dp's junction drop, V, and Dp's share of the forced current.

    A DC run of the HBM benches' rewrite of the extracted slot, with the
    current forced into PAD and VDD held at VSS. Each strip's current is read
    from the resistor that joins its well to VDD. Both drops are means over
    the strips weighted by that current, so the PAD side comes out as the one
    resistor that dissipates what the extracted network does.
    """
    source = extracted_file(netlist_path)
    text, _ = rewrite.rewritten(source.read_text(), slot_budget.diode_series_ohm_um())
    strips = dp_strips(text)
    with tempfile.TemporaryDirectory(prefix="gasketpad-pad-side-") as folder:
        header = corner_header(folder, process, temp_c, "high", "high")
        copy = Path(folder) / "slot.spice"
        copy.write_text(text)
        deck = netlist.render("probes/pad_side.spice.j2", header=header, netlist=copy,
                              current=f"{current_a:.6g}", strips=strips)
        drop_v, junction_v, strip_a = run(deck, "pad_side_v", "junction_v", "strip_a",
                                          folder=folder, name="pad_side")
    if not strip_a > 0:
        raise SimulationError(f"Dp's strips carry {strip_a:g} A of the forced current")
    return PadSide(drop_v / strip_a, junction_v, strip_a / current_a)


# each primary's tap net and its kind
PRIMARIES = {"dp": ("VDD", "p"), "dn": ("VSS", "n")}
# Magic's rc extraction of the slot, before the sign-off reduces its nodes
RC_SLOT = (netlist.ROOT / "build" / "signoff" / "gasketpad.extract.gp_clamp_fet" / "cells"
           / "gp_ain_top" / "rc")
PIECE = re.compile(r"[nt]\d+")


def magic_base(text, net):
    """The name that Magic gives a port's net, from the sign-off's node names (NET__basePIECE)."""
    bases = set()
    for token in text.split():
        found, mark, rest = token.partition("__")
        match = re.fullmatch(r"(\w+?)([nt]\d+)", rest) if mark and found == net else None
        if match:
            bases.add(match[1])
    if len(bases) != 1:
        raise SimulationError(f"the netlist names the net {net} {len(bases)} ways: {sorted(bases)}")
    return bases.pop()


def signoff_name(node, base, net):
    """A node of Magic's rc extraction under the sign-off's name, or None off the net."""
    if node == base:
        return net
    head, dot, piece = node.partition(".")
    if head != base or not dot:
        return None
    if not PIECE.fullmatch(piece):
        raise SimulationError(f"unparsed node name {node!r}")
    return f"{net}__{base}{piece}"


def rc_network(text, base, net):
    """The resistors of one net of Magic's rc netlist, (node, node, Ohm), under the sign-off's names."""
    resistors = []
    for line in rewrite.joined_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][:1] not in "Rr":
            continue
        if len(tokens) != 4:
            raise SimulationError(f"unparsed resistor line: {line.strip()}")
        first, second = (signoff_name(node, base, net) for node in tokens[1:3])
        if first is None and second is None:
            continue
        if first is None or second is None:
            raise SimulationError(f"a resistor joins {net} to another net: {line.strip()}")
        try:
            ohms = float(tokens[3])
        except ValueError:
            raise SimulationError(f"unparsed resistor line: {line.strip()}") from None
        if not 0 < ohms < float("inf"):
            raise SimulationError(f"a resistor of {ohms:g} Ohm: {line.strip()}")
        resistors.append((first, second, ohms))
    if not resistors:
        raise SimulationError(f"the rc netlist holds no resistor on {net}")
    return resistors


def rc_points(text, base, net):
    """Magic's point of each node of one net in its rc extraction (.res.ext), in Magic's units."""
    points = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:1] != ["rnode"]:
            continue
        if len(tokens) != 7 or not all(re.fullmatch(r"-?\d+", token) for token in tokens[4:6]):
            raise SimulationError(f"unparsed node line: {line.strip()}")
        name = signoff_name(tokens[1].strip('"'), base, net)
        if name is not None:
            points[name] = (int(tokens[4]), int(tokens[5]))
    if not points:
        raise SimulationError(f"the rc extraction places no node of {net}")
    return points


def rc_unit_nm(points, wells, strips):
    """Nanometres in one unit of Magic's node points.

    Magic puts each diode's terminals at the middle of its strip, so the
    unit is found by matching a primary's terminals to its strips' centres.
    """
    placed = sorted(points[node] for node in wells)
    centres = sorted(((strip.x0 + strip.x1) / 2, (strip.y0 + strip.y1) / 2) for strip in strips)
    if len(placed) != len(centres):
        raise SimulationError(f"{len(placed)} diode terminals for {len(centres)} strips")
    units = [centre / point for pair in zip(centres, placed) for centre, point in zip(*pair)
             if point]
    if len(units) != 2 * len(centres) or max(units) - min(units) > 1e-9 * max(units):
        raise SimulationError("the diode's terminals do not lie at its strips' centres in one unit")
    return units[0]


def tap_fingers(slot, diode="dp"):
    """A primary's tap fingers in the slot, nm: each contact's centre and the lower end of its met1."""
    pad_cell = slot.pad
    offset = slot_budget.slot_offset(slot, pad_cell.layout.name)
    contact_layer = diode_strip.KINDS[PRIMARIES[diode][1]].tap_contact
    fingers = []
    for tap in pad_cell.diodes[diode].tap_rects:
        contacts = [rect for rect in pad_cell.layout.on(contact_layer)
                    if tap.x0 <= rect.x0 and rect.x1 <= tap.x1 and tap.y0 <= rect.y0
                    and rect.y1 <= tap.y1]
        metal = [rect for rect in pad_cell.layout.on(tech.MET1)
                 if tap.x0 <= rect.x0 and rect.x1 <= tap.x1 and rect.y0 < tap.y1
                 and tap.y0 < rect.y1]
        if len(contacts) != 1 or len(metal) != 1:
            raise SimulationError(f"a tap finger at x = {tap.x0} nm holds {len(contacts)} contact "
                                  f"areas and {len(metal)} met1 fingers")
        contact = contacts[0]
        fingers.append(((contact.x0 + contact.x1) / 2, (contact.y0 + contact.y1) / 2 + offset,
                        metal[0].y0 + offset))
    return fingers


def finger_nodes(resistors, points, unit_nm, finger):
    """A tap finger's node in the well and the nodes of its met1, in Magic's rc network.

    Magic writes a tap finger's contacts and met1 as one resistor, from a
    node at the contact's middle to one at the lower end of the finger's
    met1. Where such a node shares its x with another node in the same
    tile, Magic merges the two and keeps the other's point, so the finger's
    resistors are found as those that cross from the contact's middle to the
    met1's end along the finger's own x.
    """
    x_nm, middle_nm, end_nm = finger
    upper, lower = set(), set()
    for first, second, _ in resistors:
        ends = [(node, tuple(value * unit_nm for value in points[node]))
                for node in (first, second)]
        if not all(abs(point[0] - x_nm) < unit_nm / 2 for _, point in ends):
            continue
        for (top, top_point), (bottom, bottom_point) in (ends, ends[::-1]):
            if top_point[1] >= middle_nm and bottom_point[1] <= end_nm:
                upper.add(top)
                lower.add(bottom)
    if len(upper) != 1:
        raise SimulationError(f"{len(upper)} nodes of the tap finger at x = {x_nm:g} nm lie in the "
                              f"well, expected 1")
    return upper.pop(), sorted(lower)


@dataclass(frozen=True)
class TapSide:
    finger_ohms: float
    metal_ohms: float
    fingers: int


def letters(index):
    """A figure name's suffix for an index: a, b, ... z, ba, bb ..."""
    word = ""
    while True:
        index, digit = divmod(index, 26)
        word = chr(ord("a") + digit) + word
        if not index:
            return word


@dataclass(frozen=True)
class RcNet:
    """One net of Magic's rc extraction of the slot with a primary's diode terminals on it."""
    net: str
    resistors: list
    points: dict
    unit_nm: float
    terminals: list


def rc_files(rc_folder):
    folder = Path(rc_folder)
    flat, placed = folder / "flat.spice", folder / "flat.res.ext"
    for path in (flat, placed):
        if not path.is_file():
            raise FileNotFoundError(f"no rc extraction of the slot at {path}")
    return flat.read_text(), placed.read_text()


def primary_net(slot, diode, net, rc_folder=RC_SLOT, reduced_path=EXTRACTED_SLOT):
    """A net of Magic's rc network of the slot with a primary's terminals on it.

    On the primary's tap net (VDD for Dp, VSS for Dn) the terminals are its
    wells, on PAD its anodes or cathodes. Names are the sign-off's, and the
    node points are scaled to nm by the terminals' places at the strips'
    centres.
    """
    if diode not in PRIMARIES:
        raise SimulationError(f"no primary diode {diode!r}; the primaries are {', '.join(PRIMARIES)}")
    tap_net, kind = PRIMARIES[diode]
    if net not in (tap_net, "PAD"):
        raise SimulationError(f"{diode} has no terminal on {net}")
    flat_text, placed_text = rc_files(rc_folder)
    reduced = extracted_file(reduced_path).read_text()
    base, pad = magic_base(reduced, net), magic_base(reduced, "PAD")
    pad_token = 3 - rewrite.WELL_TOKEN[kind]
    token = pad_token if net == "PAD" else rewrite.WELL_TOKEN[kind]
    device = diode_strip.kit_device(kind)
    terminals = [signoff_name(tokens[token], base, net)
                 for tokens in map(str.split, flat_text.splitlines())
                 if len(tokens) > 3 and tokens[0][:1] in "Xx" and tokens[3] == device
                 and tokens[pad_token].split(".")[0] == pad]
    if not terminals or None in terminals:
        raise SimulationError(f"the rc netlist has no {device} on PAD with a terminal on {net}")
    resistors = rc_network(flat_text, base, net)
    points = rc_points(placed_text, base, net)
    missing = [node for node in terminals + [node for pair in resistors for node in pair[:2]]
               if node not in points]
    if missing:
        raise SimulationError(f"the rc extraction places no point for {missing[:3]}")
    offset = slot_budget.slot_offset(slot, slot.pad.layout.name)
    strips = [strip.moved(0, offset) for strip in slot.pad.diodes[diode].strip_rects]
    return RcNet(net, resistors, points, rc_unit_nm(points, terminals, strips), terminals)


def net_volts(network, sinks, current_a, nodes, title):
    """A DC run of one net, current_a shared equally into the sink nodes and its port at 0 V: volts by node."""
    printed = [(f"node_{letters(index)}", node) for index, node in enumerate(sorted(set(nodes)))]
    with tempfile.TemporaryDirectory(prefix="gasketpad-rc-net-") as scratch:
        path = Path(scratch) / "net.spice"
        path.write_text("".join(f"R{index} {first} {second} {ohms!r}\n"
                                for index, (first, second, ohms) in enumerate(network.resistors)))
        deck = netlist.render("probes/tap_side.spice.j2", title=title, network=path,
                              port=network.net, contacts=sinks,
                              current=f"{current_a / len(sinks):.6g}", probes=printed)
        values = run(deck, *[name for name, _ in printed], folder=scratch, name="rc_net")
    values = values if isinstance(values, tuple) else (values,)
    return {node: value for (_, node), value in zip(printed, values)}


def tap_side(slot, network, diode="dp", current_a=clamp_sizing.HBM_PEAK_A):
    """A primary's tap fingers to their met1, and their met1 to its port, Ohm, in a net of Magic's rc network.

    A DC run with the current forced in equal shares into each finger's node
    in the well and the port held at 0 V. A finger's met1 is the lowest in
    voltage of the nodes that its resistors reach.
    """
    nodes = [finger_nodes(network.resistors, network.points, network.unit_nm, finger)
             for finger in tap_fingers(slot, diode)]
    volts = net_volts(network, [upper for upper, _ in nodes], current_a,
                      [node for upper, lower in nodes for node in [upper] + lower],
                      f"tap side: {diode.capitalize()}'s tap fingers to the {network.net} port")
    fingers = [(volts[upper], min(volts[node] for node in lower)) for upper, lower in nodes]
    finger_v = sum(upper - metal for upper, metal in fingers) / len(fingers)
    metal_v = sum(metal for _, metal in fingers) / len(fingers)
    return TapSide(finger_v / current_a, metal_v / current_a, len(fingers))


def tap_side_probe(slot, rc_folder=RC_SLOT, reduced_path=EXTRACTED_SLOT,
                   current_a=clamp_sizing.HBM_PEAK_A, diode="dp"):
    """A primary's tap side in Magic's rc network of its tap net, as Magic wrote it.

    The network is taken before the sign-off's reduction and without the HBM
    rewrite (tap_side gives the run).
    """
    network = primary_net(slot, diode, PRIMARIES[diode][0], rc_folder, reduced_path)
    return tap_side(slot, network, diode, current_a)


@dataclass(frozen=True)
class CathodeSide:
    ohms: float
    strip_ohms: float
    strips: int


def cathode_side(network, current_a=clamp_sizing.HBM_PEAK_A):
    """PAD to Dn's cathode nodes, and each strip's own resistor, Ohm, in the PAD net of Magic's rc network.

    A DC run with the current forced in equal shares into the cathode
    nodes and PAD held at 0 V. Magic writes each strip's contacts, li and
    met1 as one resistor from its cathode node to its met1's upper end,
    which the strip figure reads. Both are means over the strips.
    """
    tops = []
    for node in network.terminals:
        ends = [other for first, second, _ in network.resistors
                for this, other in ((first, second), (second, first)) if this == node]
        if len(ends) != 1:
            raise SimulationError(f"the cathode node {node} has {len(ends)} resistors, expected one")
        tops.append(ends[0])
    volts = net_volts(network, network.terminals, current_a, network.terminals + tops,
                      "PAD side: Dn's cathodes to the PAD port")
    count = len(network.terminals)
    ohms = sum(volts[node] for node in network.terminals) / count / current_a
    strip = sum(volts[node] - volts[top] for node, top in zip(network.terminals, tops)) / count
    return CathodeSide(ohms, strip / current_a, count)


def cathode_side_probe(slot, rc_folder=RC_SLOT, reduced_path=EXTRACTED_SLOT,
                       current_a=clamp_sizing.HBM_PEAK_A):
    """Dn's PAD side in Magic's rc network of the PAD net, as Magic wrote it."""
    return cathode_side(primary_net(slot, "dn", "PAD", rc_folder, reduced_path), current_a)


# the kit's esd_rf diode cards, whose series resistor the on-resistance is fitted to
ESD_CARDS = {"p": "sky130_fd_pr__esd_rf_diode_pd2nw_11v0_{}",
             "n": "sky130_fd_pr__esd_rf_diode_pw2nd_11v0_{}"}
ESD_SIZES = (100, 200, 300)


def kit_cards():
    return tech.kit_path() / "libs.ref" / "sky130_fd_pr" / "spice"


def esd_card_ohms(kind, size, folder=None):
    """The resistor in series with the junction in one of the kit's esd_rf diode cards, Ohm."""
    name = ESD_CARDS[kind].format(size)
    path = Path(folder or kit_cards()) / f"{name}.model.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no kit card {path}")
    body, ports = None, []
    for line in rewrite.joined_lines(path.read_text(errors="replace")):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and tokens[1:2] == [name]:
            body, ports = [], tokens[2:]
        elif keyword == ".ends" and body is not None:
            break
        elif body is not None:
            body.append(tokens)
    if body is None or not ports:
        raise SimulationError(f"{path} holds no subcircuit {name}")
    resistors = [tokens for tokens in body if tokens[0][:1].lower() == "r"]
    diodes = [tokens for tokens in body if tokens[0][:1].lower() == "d"]
    if len(resistors) != 1 or len(diodes) != 1 or len(diodes[0]) < 3:
        raise SimulationError(f"{path} holds {len(resistors)} resistors and {len(diodes)} diodes, "
                              "expected one of each")
    resistor = resistors[0]
    if len(resistor) < 4 or {resistor[1], resistor[2]} != {ports[0], diodes[0][1]}:
        raise SimulationError(f"the resistor of {path} is not in series with its diode's anode: "
                              f"{' '.join(resistor)}")
    match = re.fullmatch(r"(?:r\s*=\s*)?([-+]?\d+\.?\d*(?:e[-+]?\d+)?)", " ".join(resistor[3:]),
                         re.IGNORECASE)
    if not match or not 0 < float(match[1]) < float("inf"):
        raise SimulationError(f"unparsed resistor value in {path}: {' '.join(resistor)}")
    return float(match[1])


def esd_on_ohm_um(kind, folder=None):
    """Edge part b of a least-squares fit of a + b/n to the kit's esd_rf cards of a kind, Ohm um."""
    inverse = [1 / size for size in ESD_SIZES]
    ohms = [esd_card_ohms(kind, size, folder) for size in ESD_SIZES]
    mean_x, mean_y = sum(inverse) / len(inverse), sum(ohms) / len(ohms)
    return (sum((x - mean_x) * (y - mean_y) for x, y in zip(inverse, ohms))
            / sum((x - mean_x) ** 2 for x in inverse))


SLOT_GDS = netlist.ROOT / "build" / "gds" / "gp_ain_top.gds"


def gds_cuts(gds_path, layer, rects):
    """Cuts of a drawn layer (ringcheck's name) wholly inside any of the rectangles (nm), flattened."""
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    if abs(layout.dbu - 0.001) > 1e-12:
        raise SimulationError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SimulationError(f"{path} has {len(tops)} top cells")
    index = layout.find_layer(*DRAWN[layer])
    if index is None:
        raise SimulationError(f"{path} has no {layer} layer {DRAWN[layer]}")
    cuts = db.Region(tops[0].begin_shapes_rec(index))
    areas = db.Region([db.Box(rect.x0, rect.y0, rect.x1, rect.y1) for rect in rects])
    return cuts.inside(areas).count()


def main():
    for process, temp_c in (("tt", 27.0), ("ss", 85.0)):
        hand, simulated, ratio = compare_drain(process, temp_c)
        print(f"{process}_{temp_c:.0f}c_hand_ma_per_um = {hand * 1e3:.4f}")
        print(f"{process}_{temp_c:.0f}c_kit_ma_per_um = {simulated * 1e3:.4f}")
        print(f"{process}_{temp_c:.0f}c_ratio = {ratio:.3f}")
    drawn, shorter = bin_step()
    hand = clamp_sizing.drain_current_per_um(clamp_sizing.clamp().vgs, 85.0, "ss")
    print(f"ss_85c_kit_ma_per_um_shorter_bin = {shorter * 1e3:.4f}")
    print(f"ss_85c_bin_step = {checked_bin_step(drawn, shorter):.4f}")
    print(f"ss_85c_margin_needed = {checked_margin(hand, drawn):.4f}")
    size = clamp_sizing.clamp()
    high = clamp_sizing.coupling(clamp_sizing.timer_capacitors()[1], size.width_um)
    print(f"devices_a_low_ctimer = {device_current(clamp_sizing.CLAMP_SHARE_V):.4f}")
    print(f"devices_a_high_ctimer = {device_current(clamp_sizing.CLAMP_SHARE_V, high):.4f}")
    probe = probe_extracted(size=size)
    hand, extracted, ratio = compare_extracted(probe, size)
    print(f"hand_clamp_a = {hand:.4f}")
    print(f"extracted_clamp_a = {extracted:.4f}")
    print(f"device_only_clamp_a = {probe.schematic_a:.4f}")
    print(f"extracted_ratio = {ratio:.3f}")
    for name, (hand, simulated, ratio) in compare_coupling(probe, size).items():
        print(f"hand_{name} = {hand:.4f}")
        print(f"ac_{name} = {simulated:.4f}")
    for name, (hand, simulated, ratio) in compare_timer(*probe_timer()).items():
        print(f"hand_clamp_{name} = {hand:.4f}")
        print(f"simulated_clamp_{name} = {simulated:.4f}")
    peak_a, gate_v, charge_c, _ = glitch_probe()
    print(f"glitch_ss_cold_a = {peak_a:.4e}")
    print(f"glitch_floor_a = {glitch_floor_a(gate_v):.4e}")
    print(f"glitch_charge_c = {charge_c:.4e}")
    slot = ain_top.slot()
    dn_taps = tap_side_probe(slot, diode="dn")
    dn_pad = cathode_side_probe(slot)
    print(f"dn_tap_finger_ohms = {dn_taps.finger_ohms:.4f}")
    print(f"dn_tap_metal_ohms = {dn_taps.metal_ohms:.4f}")
    print(f"dn_pad_side_ohms = {dn_pad.ohms:.4f}")
    print(f"dn_strip_ohms = {dn_pad.strip_ohms:.4f}")
    hand, simulated, ratio = compare_gate()
    print(f"hand_gate_tau_ns = {hand * 1e9:.4f}")
    print(f"ladder_gate_tau_ns = {simulated * 1e9:.4f}")
    print(f"gate_ratio = {ratio:.3f}")


if __name__ == "__main__":
    main()
