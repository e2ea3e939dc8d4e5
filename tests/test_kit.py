import pytest

from bazaarcells.kit import KitError, find_kit, read_layer_map


def test_kit_gives_layers_and_rules(kit):
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.layer("Metal2", "text") == (10, 25)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)


def test_unknown_kit_name_fails():
    with pytest.raises(KitError, match="nokit"):
        find_kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        find_kit()


def test_kit_missing_under_pdk_root_fails(tmp_path):
    with pytest.raises(KitError, match="not found"):
        find_kit(pdk_root=str(tmp_path))


def test_incomplete_kit_names_the_missing_file(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="sg13g2.lyp"):
        find_kit(pdk_root=str(tmp_path))


def test_unknown_layer_and_rule_fail(kit):
    with pytest.raises(KitError, match="Metal9"):
        kit.layer("Metal9")
    with pytest.raises(KitError, match="Xyz_a"):
        kit.rule("Xyz_a")


def test_garbled_layer_map_fails(tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing</name></properties>")
    with pytest.raises(KitError, match="no layers"):
        read_layer_map(garbled)
