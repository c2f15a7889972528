"""Build every layout and schematic (python -m gasketpad.build [BUILD_DIR])."""

import sys
from pathlib import Path

from . import clamp_sizing, magic, netlist, slot_budget
from .cells import ain, ain_top, clamp

ROOT = Path(__file__).resolve().parent.parent


BENCHES = ("glitch", "powerup")


def layouts(fet, cell, pad, top):
    return [fet, cell.layout, pad.layout, top.layout]


def schematics(cell, pad):
    size = clamp_sizing.clamp()
    return {"gp_clamp_fet": netlist.clamp_fet(size), "gp_clamp": netlist.clamp(cell),
            "gp_ain": netlist.pad(pad), "gp_ain_top": netlist.slot()}


def write_cell(layout, build):
    """Run the cell's Tcl in Magic, which writes the view to build/mag and the GDS to build/gds."""
    for folder in ("tcl", "mag", "gds", "log"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    script = build / "tcl" / f"{layout.name}.tcl"
    script.write_text(layout.tcl())
    # Remove old outputs first, because Magic loads an old view of the same
    # name and paints over it.
    gds = build / "gds" / f"{layout.name}.gds"
    for stale in (build / "mag" / f"{layout.name}.mag", gds):
        stale.unlink(missing_ok=True)
    magic.run_batch(script.resolve(), build / "mag", (build / "log" / f"{layout.name}.log").resolve(),
                    done_marker=f"{magic.DONE} {layout.name}")
    if not gds.is_file():
        raise RuntimeError(f"Magic wrote no GDS for {layout.name}")
    return gds


def main(argv):
    build = Path(argv[1]) if len(argv) > 1 else ROOT / "build"
    build.mkdir(parents=True, exist_ok=True)
    (build / "sizing.txt").write_text(slot_budget.report())
    cell = clamp.clamp_cell()
    pad = ain.pad_cell()
    top = ain_top.slot(pad, cell)
    fet, _, _ = clamp.clamp_fet(clamp_sizing.clamp())
    for layout in layouts(fet, cell, pad, top):
        write_cell(layout, build)
    # schematics, copied to cells/ by make views
    (build / "cells").mkdir(exist_ok=True)
    for name, text in schematics(cell, pad).items():
        (build / "cells" / f"{name}.spice").write_text(text)
    (build / "benches").mkdir(exist_ok=True)
    for name in BENCHES:
        (build / "benches" / f"{name}.spice").write_text(netlist.bench(name))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
