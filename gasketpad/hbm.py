"""HBM benches of positive and negative zaps on the unpowered slot."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import clamp_sizing, netlist, ngspice, rewrite, slot_budget
from .ngspice import SimulationError
from .rewrite import BenchError

# HBM source and the zap's run
HBM_FARADS = 100e-12
RISE_PER_TAU = 2.2
# the step's own edge, long enough that no negative zap crosses the kit
# diode's charge step at its breakpoint
EDGE_S = 100e-12
PRINT_STEP_S = 100e-12
# the window: at least 1.2 us, and for a larger zap 1.1 times the time in
# which the source's own decay takes its current under the end limit
STOP_S = 1.2e-6
STOP_MARGIN = 1.1
MAX_STEP_S = 10e-9
STOP_TOLERANCE = 1e-6
# charge tolerance of the time step, C, above the kit diode's charge step
CHARGE_TOLERANCE_C = 1e-12
END_CURRENT_LIMIT_A = 1e-3
WAVEFORMS = "waveforms.dat"
NETLIST_COPY = "netlist_hbm.spice"
CELL = "gp_ain_top"


def window_s(kv):
    """The transient's stop time for a zap of kv kV."""
    decay_s = HBM_FARADS * clamp_sizing.HBM_OHMS
    peak_a = kv * 1e3 / clamp_sizing.HBM_OHMS
    return max(STOP_S, STOP_MARGIN * decay_s * math.log(peak_a / END_CURRENT_LIMIT_A))


def inductance(rise_s, ohms=clamp_sizing.HBM_OHMS):
    """Series inductance for a 10 to 90 % current rise of rise_s into a short."""
    return rise_s * ohms / RISE_PER_TAU


def peak(values):
    return max(values)


def below(values):
    """How far a node lies below its reference at each point, V: a negative zap's magnitude."""
    return [-value for value in values]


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
    ngspice.reached(waves["time"][-1], stop_s, STOP_TOLERANCE)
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


def pad_below_vss(waves):
    pad = below(waves["v(pad)"])
    return {"pad_peak_v": peak(pad), "end_ratio": end_ratio(pad)}


def pad_below_vdd(waves):
    # VDD is the reference node, so VDD less VSS is minus v(vss)
    pad, vss = below(waves["v(pad)"]), waves["v(vss)"]
    return {"pad_peak_v": peak(pad), "rail_peak_v": rail_peak_v([0.0] * len(vss), vss),
            "end_ratio": end_ratio(pad)}


@dataclass(frozen=True)
class Mode:
    """Where a zap lands, the cell's nodes in port order, the floating node, the saved nodes, the figures."""
    sign: int
    about: str
    zapped: str
    nodes: str
    floating: str
    ground: str
    saved: tuple
    figures: object


MODES = {
    "hbm_ps": Mode(1, "PAD to VSS", "pad", "pad core vdd 0", "vdd", "0",
                   ("v(pad)", "v(vdd)", "v(core)"), pad_to_vss),
    "hbm_pd": Mode(1, "PAD to VDD", "pad", "pad core 0 vss", "vss", "vss", ("v(pad)", "v(vss)"),
                   pad_to_vdd),
    "hbm_rail": Mode(1, "VDD to VSS", "vdd", "pad core vdd 0", "pad", "0", ("v(vdd)", "v(pad)"),
                     vdd_to_vss),
    "hbm_ns": Mode(-1, "PAD to VSS", "pad", "pad core vdd 0", "vdd", "0",
                   ("v(pad)", "v(vdd)"), pad_below_vss),
    "hbm_nd": Mode(-1, "PAD to VDD", "pad", "pad core 0 vss", "vss", "vss", ("v(pad)", "v(vss)"),
                   pad_below_vdd),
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


def deck(rise_s, kv, header=None, netlist_path=None, notes=None, bench="hbm_ps",
         chgtol_c=CHARGE_TOLERANCE_C):
    """The zap deck; without a netlist the source discharges into a short."""
    if not (math.isfinite(rise_s) and rise_s > 0 and math.isfinite(kv) and kv > 0):
        raise BenchError(f"an HBM rise of {rise_s:g} s and {kv:g} kV is not a zap")
    mode = mode_of(bench)
    return netlist.render("benches/hbm.spice.j2", header=header, netlist=netlist_path,
                          cell=CELL, notes=notes, bench=bench, mode=mode,
                          volts=f"{mode.sign * kv * 1e3:.6g}", edge=f"{EDGE_S:.6g}",
                          farads=f"{HBM_FARADS:.6g}", ohms=f"{clamp_sizing.HBM_OHMS:.6g}",
                          henries=f"{inductance(rise_s):.6g}", step=f"{PRINT_STEP_S:.6g}",
                          stop=f"{window_s(kv):.6g}", max_step=f"{MAX_STEP_S:.6g}",
                          chgtol=f"{chgtol_c:.6g}", data=WAVEFORMS)


def zap(text, folder):
    """Run a zap deck in the folder and return its waveforms."""
    points = ngspice.run(text, "points", folder=folder, name="bench")
    return ngspice.waveforms(Path(folder) / WAVEFORMS, points)


@dataclass(frozen=True)
class Reduction:
    """What a bench's copy takes off the netlist, and the time step's charge tolerance, C."""
    ratio: float = rewrite.DROP_RATIO
    lumped: bool = True
    chgtol_c: float = CHARGE_TOLERANCE_C


BENCH_REDUCTION = Reduction()


def reduced_copy(text, reduction=BENCH_REDUCTION):
    """The slot's netlist under the conductance rule and with its clamp lumped, and what each step took off."""
    text, dropped, resistors = rewrite.reduced(text, reduction.ratio)
    fingers = instances = 0
    if reduction.lumped:
        text, fingers, instances = rewrite.lumped(text)
    return text, {"dropped": dropped, "resistors": resistors, "ratio": f"{reduction.ratio:g}",
                  "fingers": fingers, "instances": instances, "model": rewrite.CLAMP_FET}


def prepared(text, ron_scale=1.0, reduction=BENCH_REDUCTION):
    """A bench's copy of a netlist and its notes: the diodes rewritten with the slot's series resistance, then reduced and lumped."""
    ohm_um = slot_budget.diode_series_ohm_um(ron_scale=ron_scale)
    text, diodes = rewrite.rewritten(text, ohm_um)
    text, steps = reduced_copy(text, reduction)
    notes = {"diodes": diodes, "ron_scale": f"{ron_scale:g}", **steps,
             "ohm_um": {kind: f"{value:.4g}" for kind, value in ohm_um.items()}}
    return text, notes


def bench_figures(bench, header, netlist_path, folder, rise_s, kv=clamp_sizing.HBM_KV,
                  ron_scale=1.0, reduction=BENCH_REDUCTION):
    """Figures of one zap on the rewritten and reduced copy of the netlist, and the on-resistance scale."""
    # an unknown bench or scale fails before the netlist is read
    mode_of(bench)
    if not (math.isfinite(ron_scale) and ron_scale > 0):
        raise BenchError(f"an on-resistance scale of {ron_scale!r} is not a positive number")
    folder = Path(folder)
    text, notes = prepared(Path(netlist_path).read_text(), ron_scale, reduction)
    copy = folder / NETLIST_COPY
    copy.write_text(text)
    print(f"{bench}: {notes['dropped']} of {notes['resistors']} resistors dropped", file=sys.stderr)
    text = deck(rise_s, kv, Path(header).resolve(), copy.resolve(), notes, bench, reduction.chgtol_c)
    return {**figures(zap(text, folder), window_s(kv), bench), "diode_ron_scale": ron_scale}
