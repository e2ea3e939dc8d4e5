import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bazaarcells.kit import KitError, find_kit, read_layer_map

from conftest import ROOT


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


def test_recommended_rules_come_from_the_deck(kit):
    assert kit.rule("Mim_gR") == pytest.approx(174800.0)
    assert kit.rule("Mim_g") == pytest.approx(5625.0)


def test_missing_deck_rule_file_is_named(tmp_path):
    root = fake_kit(tmp_path, rules_text='{"techParams": {"Cnt_a": 0.16}}')
    (root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").unlink()
    with pytest.raises(KitError, match="sg13g2_tech_default.json is missing"):
        find_kit(pdk_root=str(root))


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


def fake_kit(root, rules_text=None, pcell_module=None):
    """A kit folder with the real layer map and the given rule file and PCell module."""
    real = find_kit()
    tech = root / "ihp-sg13g2" / "libs.tech" / "klayout"
    decks = Path("tech") / "drc" / "rule_decks"
    (tech / decks).mkdir(parents=True)
    shutil.copy(real.klayout_dir / "tech" / "sg13g2.lyp", tech / "tech" / "sg13g2.lyp")
    shutil.copy(real.klayout_dir / decks / "sg13g2_tech_default.json", tech / decks / "sg13g2_tech_default.json")
    library = tech / "python" / "sg13g2_pycell_lib"
    library.mkdir(parents=True)
    if rules_text is not None:
        (library / "sg13g2_tech.json").write_text(rules_text)
    if pcell_module is not None:
        (library / "__init__.py").write_text(pcell_module)
    return root


def test_missing_rule_file_is_named(tmp_path):
    with pytest.raises(KitError, match="sg13g2_tech.json is missing"):
        find_kit(pdk_root=str(fake_kit(tmp_path)))


@pytest.mark.parametrize(
    "text, message",
    [
        ('{"techParams": {"Cnt_a": 0.16', "cannot read the rules"),
        ('{"otherParams": {"Cnt_a": 0.16}}', "cannot read the rules"),
        ('{"techParams": {}}', "no rules"),
        ('["techParams"]', "cannot read the rules"),
    ],
)
def test_garbled_rule_file_fails(tmp_path, text, message):
    with pytest.raises(KitError, match=message):
        find_kit(pdk_root=str(fake_kit(tmp_path, rules_text=text)))


LOAD = "from bazaarcells.kit import find_kit, load_pcells; load_pcells(find_kit())"


def load_in_fresh_process(root):
    # a fresh interpreter, because this one has the kit's real PCell library loaded already
    environment = {key: value for key, value in os.environ.items() if key != "KLAYOUT_PATH"}
    environment["PDK_ROOT"] = str(root)
    return subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_pcell_library_that_does_not_register_fails(tmp_path):
    root = fake_kit(tmp_path, rules_text='{"techParams": {"Cnt_a": 0.16}}', pcell_module="")
    result = load_in_fresh_process(root)
    assert result.returncode != 0
    assert "KitError: the PCell library SG13_dev of ihp-sg13g2 did not register" in result.stderr


def test_pcell_library_that_cannot_load_fails(tmp_path):
    root = fake_kit(tmp_path, rules_text='{"techParams": {"Cnt_a": 0.16}}', pcell_module="raise ImportError('no klayout here')\n")
    result = load_in_fresh_process(root)
    assert result.returncode != 0
    assert "KitError: the PCell library of ihp-sg13g2 cannot be loaded" in result.stderr
