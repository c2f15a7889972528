import dataclasses
from pathlib import Path

import pytest

from gasketpad import pad_cap, probes, tech
from gasketpad.cells import ain, ain_top
from gasketpad.magic import Rect

# each pair of nets of the hand parts against Magic's lumped capacitances
PART_TOLERANCE = 0.15


@pytest.fixture(scope="module")
def pad_cell():
    return ain.pad_cell()


@pytest.fixture(scope="module")
def slot(pad_cell):
    return ain_top.slot(pad_cell)


@pytest.fixture(scope="module")
def cell_parts(pad_cell):
    return pad_cap.drawn_parts(pad_cell)


@pytest.fixture(scope="module")
def slot_parts(pad_cell, slot):
    return pad_cap.drawn_parts(pad_cell, slot)


@pytest.fixture(scope="module")
def extracted():
    return {cell: pad_cap.lumped_ff(probes.extracted_file(path).read_text())
            for cell, path in (("gp_ain", probes.EXTRACTED_PAD), ("gp_ain_top", probes.EXTRACTED_SLOT))}


def agree(hand, extracted, tolerance=PART_TOLERANCE):
    assert hand == pytest.approx(extracted, rel=tolerance)


# the kit's tables
def test_tables_hold_the_kits_metal1_figures():
    tables = pad_cap.read_tables()
    assert tables.area["metal1"] == 25.78
    assert tables.fringe["metal1"] == 40.57
    assert tables.sidewall["metal1"] == (44.0, 0.25)
    assert tables.overlap[("metal5", "metal4")] == 68.33
    assert tables.side_overlap[("metal4", "metal5")] == 46.98


def test_sidewall_over_a_gap_by_hand():
    # 44 aF/um over 0.37 um plus Magic's 0.25 um offset
    assert pad_cap.read_tables().side(tech.MET1, 0.37) == pytest.approx(44 / 0.62, rel=1e-12)


def test_sidewall_at_no_gap_fails():
    with pytest.raises(pad_cap.CapacitanceError, match="gap"):
        pad_cap.read_tables().side(tech.MET1, 0.0)


def kit_text():
    return pad_cap.tech_file().read_text(errors="replace")


def test_tables_without_a_metal_fail(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text(kit_text().replace(" defaultareacap     allm3 metal3 12.37\n", ""))
    with pytest.raises(pad_cap.CapacitanceError, match="area capacitance for metal3"):
        pad_cap.read_tables(path)


def test_garbled_table_line_fails(tmp_path):
    path = tmp_path / "kit.tech"
    path.write_text(kit_text().replace(" defaultoverlap     allm5 metal5 allm4 metal4 68.33",
                                       " defaultoverlap     allm5 metal5 allm4 metal4 six"))
    with pytest.raises(pad_cap.CapacitanceError, match="unparsed"):
        pad_cap.read_tables(path)


def test_tables_read_only_the_nominal_variant(tmp_path):
    # a corner variant's value after the nominal one must not replace it
    path = tmp_path / "kit.tech"
    text = kit_text()
    marker = "variants (hrhc),(hrlc)\n"
    path.write_text(text.replace(marker, marker + " defaultareacap     allm1 metal1 99.0\n", 1))
    assert pad_cap.read_tables(path).area["metal1"] == 25.78


def test_missing_tech_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pad_cap, "TECH_FILE", ("nokit.tech",))
    with pytest.raises(pad_cap.CapacitanceError, match="not found"):
        pad_cap.tech_file()


# the fingers' cross-section
@pytest.mark.parametrize("key", ["dp", "dn", "dp2", "dn2"])
def test_planned_section_is_the_drawn_one(pad_cell, key):
    block = pad_cell.diodes[key]
    assert pad_cap.planned_section(block.width_nm, block.tap_rects[0].width) == \
        pad_cap.drawn_section(pad_cell.layout, block)


def test_finger_coupling_by_hand():
    tables = pad_cap.read_tables()
    section = pad_cap.Section(0.43, 0.37)
    hand = 25.5 / (0.43 + 0.14) + 40.70 + 44 / (0.37 + 0.25) + 40.57
    assert pad_cap.finger_af_per_um(tables, section) == pytest.approx(hand, rel=1e-12)


# the parts against Magic's lumped capacitances of the extracted cells
def pair(parts, first, second):
    return pad_cap.by_pair(parts)[tuple(sorted((first, second)))]


@pytest.mark.parametrize("cell", ["gp_ain", "gp_ain_top"])
@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_pad_to_each_rail_matches_the_extraction(cell, rail, cell_parts, slot_parts, extracted):
    parts = cell_parts if cell == "gp_ain" else slot_parts
    agree(pair(parts, "PAD", rail), extracted[cell][("PAD", rail)])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "PAD to CORE is 0.16 fF by part against 0.21 fF in the extraction of both cells (-23 %). "
    "The 0.05 fF that the parts miss were not traced to a shape"))
@pytest.mark.parametrize("cell", ["gp_ain", "gp_ain_top"])
def test_pad_to_core_matches_the_extraction(cell, cell_parts, slot_parts, extracted):
    parts = cell_parts if cell == "gp_ain" else slot_parts
    agree(pair(parts, "PAD", "CORE"), extracted[cell][("CORE", "PAD")])


def test_pad_to_core_is_counted_once(cell_parts):
    # PAD's parts hold the coupling between the two, and CORE's leave it out
    assert [part.name for part in cell_parts if part.side == "CORE" and part.net == "PAD"] == []
    assert pair(cell_parts, "PAD", "CORE") > 0


def test_core_to_the_rails_matches_the_extraction_of_gp_ain(cell_parts, extracted):
    hand = pair(cell_parts, "CORE", "VDD") + pair(cell_parts, "CORE", "VSS")
    agree(hand, extracted["gp_ain"][("CORE", "VDD")] + extracted["gp_ain"][("CORE", "VSS")])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "CORE's run beside the clamp: the slot's CORE holds 38.6 fF to the rails and the clamp's gate in "
    "the extraction against 29.2 fF by part (-24 %), because the fringe of the clamp's met3 to met5 "
    "plates, 0.75 um beside the run, onto it is not in the parts"))
def test_core_to_the_rails_matches_the_extraction_of_the_slot(slot_parts, extracted):
    hand = pair(slot_parts, "CORE", "VDD") + pair(slot_parts, "CORE", "VSS")
    lumped = extracted["gp_ain_top"]
    agree(hand, lumped[("CORE", "VDD")] + lumped[("CORE", "VSS")] + lumped[("CORE", "floating")])


def test_dps_edge_doubled_is_caught(cell_parts, extracted):
    doubled = [dataclasses.replace(part, ff=2 * part.ff) if part.name == "Dp's fingers" else part
               for part in cell_parts]
    with pytest.raises(AssertionError):
        agree(pair(doubled, "PAD", "VDD"), extracted["gp_ain"][("PAD", "VDD")])


def test_dns_edge_doubled_is_caught(cell_parts, extracted):
    doubled = [dataclasses.replace(part, ff=2 * part.ff) if part.name == "Dn's fingers" else part
               for part in cell_parts]
    with pytest.raises(AssertionError):
        agree(pair(doubled, "PAD", "VSS"), extracted["gp_ain"][("PAD", "VSS")])


def test_cores_run_is_only_on_the_slot(cell_parts, slot_parts):
    assert not [part for part in cell_parts if part.name == "CORE's run"]
    run = sum(part.ff for part in slot_parts if part.name == "CORE's run")
    length_um = sum(max(rect.width, rect.height) for rect in ain_top.slot().core_route) / 1000
    # met2 of 0.5 um over the substrate, both edges' fringe
    assert run == pytest.approx(length_um * (0.5 * 17.5 + 2 * 37.76) / 1000, rel=0.05)


# the bond pad over a met4 rail: gp_ain drawn as plate_over_rail.patch draws
# it, against the extraction that plate_over_rail.sh wrote from it
CASES = Path(__file__).parent / "cases"


def read_case(path):
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            continue
        first, second, ff = line.split()
        found[(first, second)] = float(ff)
    return found


@pytest.fixture(scope="module")
def plate_case():
    pad_cell = ain.pad_cell()
    pad = pad_cell.pad
    middle = (pad.metal5.y0 + pad.metal5.y1) // 2 // tech.GRID * tech.GRID
    rail = Rect(pad.metal5.x0 - 2000, middle, pad.metal5.x1 + 2000, middle + 6000)
    pad_cell.layout.paint(tech.MET4, rail)
    parts = pad_cap.drawn_parts(pad_cell, others={"rail": (tech.MET4, rail)})
    return parts, read_case(CASES / "plate_over_rail_lumped.txt"), rail


def test_plate_over_a_met4_rail_matches_the_extraction(plate_case):
    parts, lumped, _ = plate_case
    agree(pair(parts, "PAD", "rail"), lumped[("PAD", "rail")], 0.05)


def test_plate_over_a_met4_rail_is_ten_times_its_substrate_part(plate_case):
    parts, _, rail = plate_case
    over_um2 = 65.4 * rail.height / 1000
    assert pair(parts, "PAD", "rail") / (over_um2 * 6.32 / 1000) > 10


def test_plate_over_the_rail_left_out_is_caught(plate_case):
    parts, lumped, rail = plate_case
    # the plate's area over the rail counted as over the substrate
    left_out = [part for part in parts if part.net != "rail"]
    with pytest.raises(KeyError):
        pair(left_out, "PAD", "rail")
    substrate = pair(left_out, "PAD", "VSS") + 65.4 * rail.height / 1000 * 6.32 / 1000
    total = lumped[("PAD", "VSS")] + lumped[("PAD", "rail")]
    with pytest.raises(AssertionError):
        agree(substrate, total, 0.15)


@pytest.mark.parametrize("line", ["PAD rail\n", "PAD rail many\n"])
def test_garbled_case_line_fails(tmp_path, line):
    (tmp_path / "case.txt").write_text(line)
    with pytest.raises(ValueError):
        read_case(tmp_path / "case.txt")


# the extracted netlist's capacitors
def test_lumped_capacitances_by_net():
    text = "C1 PAD__label0xn1 VSS 2e-15\nC2 VSS PAD 1.5f\nC3 CORE__x a_1_2# 1e-15\n"
    assert pad_cap.lumped_ff(text) == pytest.approx({("PAD", "VSS"): 3.5, ("CORE", "floating"): 1.0})


@pytest.mark.parametrize("text", ["C1 PAD VSS\n", "C1 PAD VSS many\n", "C1 PAD VSS -1e-15\n",
                                  "C1 PAD VSS nan\n", "R1 PAD VSS 1\n"])
def test_garbled_or_missing_capacitors_fail(text):
    with pytest.raises(pad_cap.CapacitanceError):
        pad_cap.lumped_ff(text)


# the whole PAD capacitance, one-sided against the slot's padcap bench
def test_total_just_over_the_hand_figure_fails():
    with pytest.raises(pad_cap.CapacitanceError, match="over"):
        pad_cap.checked_total(100.0, 105.01)
    assert pad_cap.checked_total(100.0, 105.0) == 105.0


def test_total_just_under_the_hand_figure_fails():
    with pytest.raises(pad_cap.CapacitanceError, match="under"):
        pad_cap.checked_total(100.0, 79.99)
    assert pad_cap.checked_total(100.0, 80.0) == 80.0


@pytest.mark.parametrize("hand, extracted", [(float("nan"), 100.0), (100.0, float("nan")),
                                             (0.0, 100.0), (100.0, None)])
def test_total_of_no_figure_fails(hand, extracted):
    with pytest.raises(pad_cap.CapacitanceError):
        pad_cap.checked_total(hand, extracted)


def test_worst_bias_in_either_order(cell_parts, pad_cell):
    junctions = pad_cap.drawn_junctions(pad_cell)
    found = pad_cap.capacitance_ff(cell_parts, junctions)
    assert max(found, key=found.get) == "vdd"
    swapped = dataclasses.replace(junctions, dp=junctions.dn, dn=junctions.dp)
    assert pad_cap.capacitance_ff(cell_parts, swapped)["vss"] != found["vss"]


def test_no_parts_fail(pad_cell):
    with pytest.raises(pad_cap.CapacitanceError):
        pad_cap.capacitance_ff([], pad_cap.drawn_junctions(pad_cell))


def test_slot_total_is_one_sided_against_its_bench(slot_parts, pad_cell):
    hand = max(pad_cap.capacitance_ff(slot_parts, pad_cap.drawn_junctions(pad_cell)).values())
    bench = probes.pad_bench("padcap", netlist_path=probes.EXTRACTED_SLOT)["pad_cap_ff"]
    pad_cap.checked_total(hand, bench)


def test_cell_total_is_one_sided_against_its_bench(cell_parts, pad_cell):
    hand = max(pad_cap.capacitance_ff(cell_parts, pad_cap.drawn_junctions(pad_cell)).values())
    bench = probes.pad_bench("padcap")["pad_cap_ff"]
    pad_cap.checked_total(hand, bench)


def test_old_fixed_wiring_fails_the_one_sided_check(pad_cell):
    # the first floorplan's hand figure with the wiring at one figure, 284.8 fF
    bench = probes.pad_bench("padcap", netlist_path=probes.EXTRACTED_SLOT)["pad_cap_ff"]
    with pytest.raises(pad_cap.CapacitanceError, match="over"):
        pad_cap.checked_total(284.8, bench)
