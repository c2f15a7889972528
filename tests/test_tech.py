import pytest

from gasketpad import tech


def test_unknown_kit_fails_clearly():
    with pytest.raises(tech.KitError, match="'nokit' is not supported"):
        tech.kit_path("nokit")


def test_unset_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.magicrc()


def test_empty_pdk_root_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match="kit sky130A not found"):
        tech.kit_path()


@pytest.mark.parametrize("lookup, message", [
    (tech.model_library, "model library .*sky130.lib.spice not found"),
    (tech.magicrc, "Magic set-up .*sky130A.magicrc not found")])
def test_missing_kit_file_fails_clearly(tmp_path, monkeypatch, lookup, message):
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.KitError, match=message):
        lookup()


def test_kit_files_are_found():
    assert tech.magicrc().name == "sky130A.magicrc"
    assert tech.model_library().is_file()


@pytest.mark.parametrize("length, layer, cuts", [
    (169, tech.NDIFF_CONTACT, 0), (170, tech.NDIFF_CONTACT, 1), (509, tech.NDIFF_CONTACT, 1),
    (510, tech.NDIFF_CONTACT, 2), (6880, tech.MCON, 19), (260, tech.VIA1, 1), (579, tech.VIA1, 1),
    (580, tech.VIA1, 2)])
def test_cut_counts(length, layer, cuts):
    assert tech.cut_count(length, layer) == cuts
