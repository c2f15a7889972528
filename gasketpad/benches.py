"""Command benches on cells with diodes, each on its own rewritten copy of the sign-off netlist."""

import os
import sys
from pathlib import Path

from . import clamp_sizing, hbm, leak, netlist, rewrite
from .ngspice import SimulationError, run
from .rewrite import BenchError

PAD_CAP_FREQUENCY = "1e9"


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def run_deck(text, folder, *figures):
    return run(text, *figures, folder=folder, name="bench")


def prepared(folder, netlist_path, reduction=hbm.BENCH_REDUCTION):
    """This bench's own copy of the netlist, rewritten, and the name of its cell.

    On the slot the copy is also reduced and its clamp lumped, as in the
    HBM benches, so that every bench on the slot runs the same network.
    """
    text, _ = rewrite.rs_int_zero(Path(netlist_path).read_text())
    cell, _ = rewrite.subcircuit(text.splitlines())
    if cell == hbm.CELL:
        text, _ = hbm.reduced_copy(text, reduction)
    copy = Path(folder) / "netlist_rs_int_0.spice"
    copy.write_text(text)
    return copy, cell


def padcap(header, netlist_path, vdd, folder):
    """Largest PAD capacitance over the three biases, fF, and each of them."""
    biases = [("vss", "0"), ("half", f"{vdd / 2:g}"), ("vdd", f"{vdd:g}")]
    copy, cell = prepared(folder, netlist_path)
    text = netlist.render("benches/padcap.spice.j2", header=header, netlist=copy, cell=cell,
                          vdd=f"{vdd:g}", biases=biases, frequency=PAD_CAP_FREQUENCY)
    values = run_deck(text, folder, *(f"cap_{name}" for name, _ in biases))
    figures = {f"pad_cap_{name}_ff": value for (name, _), value in zip(biases, values)}
    return {"pad_cap_ff": max(values), **figures}


def bw(header, netlist_path, vdd, folder):
    """-3 dB bandwidth from PAD to CORE, MHz."""
    copy, cell = prepared(folder, netlist_path)
    text = netlist.render("benches/bw.spice.j2", header=header, netlist=copy, cell=cell,
                          vdd=f"{vdd:g}", bias=f"{vdd / 2:g}")
    bandwidth, stop = run_deck(text, folder, "bw_mhz", "stop_hz")
    if not stop >= 9.99e9:
        raise SimulationError(f"the AC sweep stopped at {stop:g} Hz")
    return {"bw_mhz": bandwidth}


def leakage(header, netlist_path, vdd, folder, reduction=hbm.BENCH_REDUCTION):
    """Largest PAD and VDD currents over PAD's three biases, uA and A, and each signed current, A."""
    copy, cell = prepared(folder, netlist_path, reduction)
    return leak.bench(header, copy, cell, vdd, folder)


def zap_bench(bench):
    """An HBM bench on the unpowered cell: its peaks, V, and the zapped node's end over its peak."""
    def zapped(header, netlist_path, vdd, folder):
        rise_s = rewrite.spice_number(environment("SIGNOFF_HBM_RISE"))
        kv = float(os.environ.get("SIGNOFF_HBM_KV", clamp_sizing.HBM_KV))
        ron_scale = float(os.environ.get("SIGNOFF_DIODE_RON_SCALE", 1.0))
        return hbm.bench_figures(bench, header, netlist_path, folder, rise_s, kv, ron_scale)
    return zapped


BENCHES = {"padcap": padcap, "bw": bw, "leak": leakage,
           **{name: zap_bench(name) for name in hbm.MODES}}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gasketpad.benches {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        header = environment("SIGNOFF_HEADER")
        netlist_path = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        figures = BENCHES[argv[1]](header, netlist_path, vdd, folder)
    except (BenchError, SimulationError, FileNotFoundError, ValueError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
