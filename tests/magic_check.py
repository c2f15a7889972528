"""Full DRC and optional extraction of one written cell in Magic."""
import re
from pathlib import Path
from typing import NamedTuple

from gasketpad import magic
from gasketpad.build import write_cell

# Magic drops its extraction devices after a change of DRC style, so the
# extraction runs first.
SCRIPT = """\
load {cell}
{extraction}drc style drc(full)
select top cell
drc check
drc catchup
puts "drc count [drc list count total]"
puts "drc why [drc listall why]"
puts "gasketpad: checked {cell}"
quit -noprompt
"""

# extraction steps: none, the LVS netlist, the netlist with parasitic capacitance
EXTRACTIONS = {None: None, "lvs": "ext2spice lvs", "parasitic": "ext2spice cthresh 0"}


class Checked(NamedTuple):
    count: int
    why: list
    netlist: str | None
    gds: Path


def check_cell(layout, build, extraction=None, output=None):
    """Write the cell, run the full DRC and the extraction, and return what Magic found."""
    setting = EXTRACTIONS[extraction]
    netlist_path = build / "mag" / (output or f"{layout.name}.spice")
    steps = ""
    if setting:
        target = f" -o {output}" if output else ""
        steps = f"extract all\n{setting}\next2spice{target}\n"

    gds = write_cell(layout, build)
    netlist_path.unlink(missing_ok=True)
    script = build / "tcl" / f"check_{layout.name}.tcl"
    script.write_text(SCRIPT.format(cell=layout.name, extraction=steps))
    log = build / "log" / f"check_{layout.name}.log"
    text = magic.run_batch(script.resolve(), build / "mag", log.resolve(),
                           done_marker=f"gasketpad: checked {layout.name}")

    counts = [line for line in text.splitlines() if line.startswith("drc count")]
    assert len(counts) == 1 and re.fullmatch(r"drc count \d+", counts[0]), \
        f"Magic printed no single DRC count line; see {log}"
    why = re.findall(r"^drc why (.*)$", text, re.MULTILINE)
    netlist = None
    if setting:
        assert netlist_path.is_file(), f"Magic wrote no netlist {netlist_path.name}; see {log}"
        netlist = netlist_path.read_text()
    return Checked(int(counts[0].split()[-1]), why, netlist, gds)
