import ast
import os
from pathlib import Path

import pytest

from gasketpad import benches, clamp_sizing, hbm, netlist, ngspice, probes, sweep
from test_sweep import TT, TWO

CASES = Path(__file__).parent / "cases"
PACKAGE = netlist.ROOT / "gasketpad"
TEMPLATES = netlist.ROOT / "templates"
ECHO = 'echo "simulator mode ngbehavior $ngbehavior"'
GOOD_LOG = ("Note: Compatibility modes selected: hs a\nsimulator mode ngbehavior hsa\n"
            "id_per_um = 3.619004e-04\n")
MODE_LINE = "simulator mode ngbehavior hsa\n"
BANDWIDTH_LOG = "bw_mhz = 2.500000e+02\nstop_hz = 1.000000e+10\n"
PAD_CAP_LOG = "cap_vss = 1.200000e+02\ncap_half = 1.100000e+02\ncap_vdd = 1.000000e+02\n"


def kit_spinit():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"


def fake_kit(tmp_path, monkeypatch, text):
    libs = tmp_path / "kit" / "sky130A" / "libs.tech" / "ngspice"
    libs.mkdir(parents=True)
    (libs / "spinit").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def recording_ngspice(folder, log, record, waves=None):
    """PATH led by an ngspice that keeps the .spiceinit of its working folder and writes a stored log."""
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    lines = ["#!/bin/sh", f"cp .spiceinit '{record}'", f"cp '{log}' \"$3\""]
    if waves:
        lines.append(f"cp '{waves}' {hbm.WAVEFORMS}")
    script.write_text("\n".join(lines) + "\nexit 0\n")
    script.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def kit_lines():
    return [line.strip() for line in kit_spinit().read_text().splitlines()
            if line.strip() and not line.strip().startswith("*")]


# the kit's settings
def test_spiceinit_takes_every_kit_setting(tmp_path):
    written = ngspice.spiceinit(tmp_path)
    assert written == tmp_path / ".spiceinit"
    assert written.read_text() == f"* from {kit_spinit()}\n" + "\n".join(kit_lines()) + "\n"
    assert "set ngbehavior=hsa" in written.read_text().splitlines()


def test_kit_mode_is_hsa():
    assert ngspice.kit_settings()[1] == "hsa"


def test_kit_settings_without_a_mode_fail(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "* settings\nset ng_nomodcheck\n")
    with pytest.raises(ngspice.SimulationError, match="set ngbehavior 0 times"):
        ngspice.spiceinit(tmp_path)


def test_kit_settings_with_two_modes_fail(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "set ngbehavior=hsa\nset ngbehavior=ps\n")
    with pytest.raises(ngspice.SimulationError, match="set ngbehavior 2 times"):
        ngspice.spiceinit(tmp_path)


def test_spiceinit_without_the_kit_file_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="spinit are missing"):
        ngspice.spiceinit(tmp_path)


def test_spiceinit_without_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT"):
        ngspice.spiceinit(tmp_path)


# the mode a log states
def test_log_in_the_kit_mode_passes():
    assert ngspice.stated_mode(GOOD_LOG) == "hsa"


@pytest.mark.parametrize("log, message", [
    ("id_per_um = 3.6e-04\n", "states no simulator mode"),
    ("simulator mode ngbehavior\nid_per_um = 3.6e-04\n", "mode '', not the kit's 'hsa'"),
    ("simulator mode ngbehavior ps\n", "mode 'ps', not the kit's 'hsa'"),
    ("simulator mode ngbehavior hsa\nsimulator mode ngbehavior ps\n", "mode 'ps'"),
    ("simulator mode ngbehavior ps\nsimulator mode ngbehavior hsa\n", "mode 'ps'"),
])
def test_log_without_the_kit_mode_fails(log, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.stated_mode(log)


# every run writes the kit's settings and refuses a log without the mode
def test_probe_runs_in_the_kit_mode(tmp_path, monkeypatch):
    log, record = tmp_path / "good.log", tmp_path / "seen"
    log.write_text(GOOD_LOG)
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", log, record))
    assert probes.simulate_drain(1.6, 2.5) == pytest.approx(3.619004e-4)
    assert "set ngbehavior=hsa" in record.read_text().splitlines()


def test_probe_log_without_the_mode_fails(tmp_path, monkeypatch):
    log, record = tmp_path / "bare.log", tmp_path / "seen"
    log.write_text("id_per_um = 3.619004e-04\n")
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", log, record))
    with pytest.raises(ngspice.SimulationError, match="states no simulator mode"):
        probes.simulate_drain(1.6, 2.5)


def test_hbm_zap_runs_in_the_kit_mode(tmp_path, monkeypatch):
    log, record = tmp_path / "zap.log", tmp_path / "seen"
    log.write_text("simulator mode ngbehavior hsa\n" + (CASES / "hbm_run_log.txt").read_text())
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", log, record,
                                                 CASES / "hbm_run.dat"))
    folder = tmp_path / "run"
    folder.mkdir()
    waves = hbm.zap(hbm.deck(2e-9, clamp_sizing.HBM_KV), folder)
    assert len(waves["time"]) > 1
    assert "set ngbehavior=hsa" in record.read_text().splitlines()


def test_hbm_zap_log_without_the_mode_fails(tmp_path, monkeypatch):
    record = tmp_path / "seen"
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", CASES / "hbm_run_log.txt",
                                                 record, CASES / "hbm_run.dat"))
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(ngspice.SimulationError, match="states no simulator mode"):
        hbm.zap(hbm.deck(2e-9, clamp_sizing.HBM_KV), folder)


def test_sweep_runs_in_the_kit_mode(tmp_path, monkeypatch):
    record = tmp_path / "seen"
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", CASES / "sweep_good.txt",
                                                 record))
    results = sweep.sweep(sweep.glitch_study(), [TT], TWO)
    assert len(results) == 2
    assert "set ngbehavior=hsa" in record.read_text().splitlines()


@pytest.mark.parametrize("case, message", [("sweep_no_mode.txt", "states no simulator mode"),
                                           ("sweep_other_mode.txt", "mode '', not the kit's")])
def test_sweep_log_without_the_kit_mode_fails(tmp_path, monkeypatch, case, message):
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", CASES / case,
                                                 tmp_path / "seen"))
    with pytest.raises(sweep.SweepError, match=f"corner tt: .*{message}"):
        sweep.sweep(sweep.glitch_study(), [TT], TWO)


# a run that reads several figures
def stored_log(tmp_path, monkeypatch, text):
    log = tmp_path / "stored.log"
    log.write_text(text)
    monkeypatch.setenv("PATH", recording_ngspice(tmp_path / "bin", log, tmp_path / "seen"))
    return log


def test_two_figures_in_the_kit_mode_pass(tmp_path, monkeypatch):
    stored_log(tmp_path, monkeypatch, MODE_LINE + BANDWIDTH_LOG)
    assert ngspice.run("* two figures\n", "bw_mhz", "stop_hz") == (250.0, 1e10)


def test_two_figures_without_the_mode_fail(tmp_path, monkeypatch):
    stored_log(tmp_path, monkeypatch, BANDWIDTH_LOG)
    with pytest.raises(ngspice.SimulationError, match="states no simulator mode"):
        ngspice.run("* two figures\n", "bw_mhz", "stop_hz")


@pytest.mark.parametrize("bench, log, figure, value", [
    (benches.bw, BANDWIDTH_LOG, "bw_mhz", 250.0),
    (benches.padcap, PAD_CAP_LOG, "pad_cap_ff", 120.0),
], ids=["bw", "padcap"])
def test_a_bench_of_several_figures_without_the_mode_fails(tmp_path, monkeypatch, bench, log,
                                                          figure, value):
    monkeypatch.setattr(benches, "prepared",
                        lambda folder, netlist_path: (tmp_path / "netlist.spice", "gp_ain"))
    stored = stored_log(tmp_path, monkeypatch, MODE_LINE + log)
    folder = tmp_path / "run"
    folder.mkdir()
    assert bench("header.spice", "netlist.spice", 1.8, folder)[figure] == value
    stored.write_text(log)
    with pytest.raises(ngspice.SimulationError, match="states no simulator mode"):
        bench("header.spice", "netlist.spice", 1.8, folder)


# every deck echoes the mode, and only the runner starts ngspice
def decks():
    return sorted(path for path in TEMPLATES.rglob("*.j2")
                  if any(line.strip() == ".control" for line in path.read_text().splitlines()))


def test_the_templates_hold_decks():
    names = {path.relative_to(TEMPLATES).as_posix() for path in decks()}
    assert {"benches/hbm.spice.j2", "benches/powerup.spice.j2", "probes/drain_current.spice.j2",
            "sweeps/control.spice.j2"} <= names


@pytest.mark.parametrize("path", decks(), ids=lambda path: path.name)
def test_every_deck_echoes_the_simulator_mode(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    control = lines.index(".control")
    assert ECHO in lines[control:]


def modules():
    return sorted(PACKAGE.rglob("*.py"))


def test_only_the_runner_starts_ngspice():
    starting = [path.name for path in modules()
                if '"ngspice"' in path.read_text() or "import subprocess" in path.read_text()]
    assert sorted(starting) == ["magic.py", "ngspice.py"]
    assert '"ngspice"' not in (PACKAGE / "magic.py").read_text()


# the import graph
def imports(path):
    """The project's modules that a module imports, by dotted name."""
    package = ".".join(path.relative_to(netlist.ROOT).with_suffix("").parts[:-1])
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = package.split(".")[:len(package.split(".")) - node.level + 1]
            target = ".".join(base + ([node.module] if node.module else []))
            candidates = [target] + [f"{target}.{alias.name}" for alias in node.names]
            found |= {name for name in candidates
                      if (netlist.ROOT / (name.replace(".", "/") + ".py")).is_file()}
    return found


def graph():
    return {".".join(path.relative_to(netlist.ROOT).with_suffix("").parts): imports(path)
            for path in modules() if path.name != "__init__.py"}


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, stack):
        state[node] = "open"
        stack.append(node)
        for child in sorted(edges.get(node, ())):
            if state.get(child) == "open":
                return stack[stack.index(child):] + [child]
            if child not in state:
                found = visit(child, stack)
                if found:
                    return found
        stack.pop()
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [])
            if found:
                return found
    return None


def test_import_graph_has_no_circle():
    edges = graph()
    assert "gasketpad.ngspice" in edges and "gasketpad.slot_budget" in edges
    assert circle(edges) is None


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": set(), "c": {"a", "b"}}, None),
])
def test_circle_finder_on_hand_built_graphs(edges, expected):
    assert circle(edges) == expected


@pytest.mark.parametrize("module", ["gasketpad.ngspice", "gasketpad.rewrite",
                                    "gasketpad.clamp_sizing", "gasketpad.pad_sizing"])
def test_lower_modules_import_no_cell_and_nothing_above(module):
    above = {"gasketpad.slot_budget", "gasketpad.hbm", "gasketpad.benches", "gasketpad.probes",
             "gasketpad.sweep", "gasketpad.build"}
    reached, todo = set(), [module]
    edges = graph()
    while todo:
        for child in edges[todo.pop()] - reached:
            reached.add(child)
            todo.append(child)
    assert not {name for name in reached if name.startswith("gasketpad.cells")}
    assert not reached & above
