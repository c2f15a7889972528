"""Command benches on cells with diodes, each on its own rewritten copy of the sign-off netlist."""

import os
import sys
from pathlib import Path

from . import netlist, sizing
from .probes import SimulationError, run

DIODES = ("sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5")
PAD_CAP_FREQUENCY = "1e9"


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


def rewrite(text):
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


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def run_deck(text, folder, *figures):
    return run(text, *figures, folder=folder, name="bench")


def subcircuit(lines):
    """Name and ports of the netlist's one .subckt."""
    found = [line.split()[1:] for line in lines
             if line.split()[:1] == [".subckt"] and len(line.split()) > 1]
    if len(found) != 1:
        raise BenchError(f"expected one .subckt in the netlist, found {len(found)}")
    return found[0][0], found[0][1:]


def prepared(folder, netlist_path):
    """This bench's own copy of the netlist, rewritten, and the name of its cell."""
    text, _ = rewrite(Path(netlist_path).read_text())
    cell, _ = subcircuit(text.splitlines())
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


def zap_bench(bench):
    """An HBM bench on the unpowered cell: its peaks, V, and the zapped node's end over its peak."""
    def zapped(header, netlist_path, vdd, folder):
        from . import hbm
        rise_s = hbm.spice_number(environment("SIGNOFF_HBM_RISE"))
        kv = float(os.environ.get("SIGNOFF_HBM_KV", sizing.HBM_KV))
        ron_scale = float(os.environ.get("SIGNOFF_DIODE_RON_SCALE", 1.0))
        return hbm.bench_figures(bench, header, netlist_path, folder, rise_s, kv, ron_scale)
    return zapped


BENCHES = {"padcap": padcap, "bw": bw,
           **{name: zap_bench(name) for name in ("hbm_ps", "hbm_pd", "hbm_rail")}}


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
    # Run the package's module rather than this __main__ copy, so that the
    # BenchError that hbm raises is the class that main catches.
    from gasketpad import benches
    sys.exit(benches.main(sys.argv))
