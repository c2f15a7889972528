"""Kit device lines of a netlist that signoff extract wrote."""
from pathlib import Path
from typing import NamedTuple

FOLDER = Path(__file__).resolve().parents[1] / "build" / "extracted"


class Device(NamedTuple):
    nets: tuple
    values: dict


def kit_devices(cell, model, folder=FOLDER):
    """Every instance of `model` in the cell's rc netlist, with its nets and its numeric parameters."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}; run signoff extract first")
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or model not in fields:
            continue
        at = fields.index(model)
        # An rc netlist names each piece of a net as the net, two underscores
        # and a suffix, so the net is what comes before them.
        nets = tuple(node.split("__")[0] for node in fields[1:at])
        values = {}
        for field in fields[at + 1:]:
            name, _, value = field.partition("=")
            values[name] = float(value)
        found.append(Device(nets, values))
    assert found, f"no {model} line in {path}"
    return found
