import re

import pytest

from bazaarcells import spice
from bazaarcells.checks import edge


def figures(settle1=10.0, settle15=3.0, missing=()):
    values = {"settle_code1_us": settle1, "settled_code1_ua": 0.04, "settle_code15_us": settle15,
              "settled_code15_ua": 0.6}
    return "".join(f"{name} = {value:.6e}\n" for name, value in values.items() if name not in missing)


@pytest.fixture
def study(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "binary_array.spice"
    netlist.write_text(".subckt binary_array OUT VG VSET IBIAS CODE0 CODE1 CODE2 CODE3 ACTIVE VDDH VSS\n.ends\n")

    def main(outputs, path=netlist):
        decks = {}

        def run(deck, folder, corner=None):
            decks[corner.name] = deck
            return outputs(corner.name)

        monkeypatch.setattr(spice, "run", run)
        status = edge.main(["--netlist", str(path), "--folder", str(tmp_path / "run")])
        output = capsys.readouterr()
        return status, decks, output

    return main


def test_cases_are_the_crossings_and_a_high_ramp_current_at_fast_cold():
    efolds = {corner.name: value for corner, value in edge.cases()}
    assert list(efolds) == ["ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot", "fast_cold_3sigma"]
    # 4.970 e-folds at fast_cold, times 1 + 3 x 2%
    assert efolds["fast_cold_3sigma"] == pytest.approx(4.970 * 1.06, abs=0.005)
    assert efolds["ss_bcs_cold"] == pytest.approx(4.97, abs=0.01)
    assert efolds["ff_wcs_hot"] == pytest.approx(3.28, abs=0.01)


def test_each_deck_sets_its_own_rise_start_once(study):
    status, decks, _ = study(lambda name: figures())
    assert status == 0
    for corner, value in edge.cases():
        lines = re.findall(r"^\.param efolds = (.*)$", decks[corner.name], re.M)
        assert lines == [f"{value:.4f}"]
        assert ".subckt binary_array" in decks[corner.name]


# 16 us is the bound; a case just past it at either code fails, and one just inside passes
@pytest.mark.parametrize("settle1, settle15, status", [
    (15.99, 3.0, 0), (16.01, 3.0, 1), (3.0, 16.01, 1), (16.01, 15.99, 1), (15.99, 16.01, 1),
])
def test_bound_at_both_codes(study, settle1, settle15, status):
    result, _, output = study(lambda name: figures(settle1, settle15))
    assert result == status
    assert ("over the bound" in output.out) == bool(status)


def test_one_case_over_the_bound_fails_the_study(study):
    status, _, output = study(lambda name: figures(16.5 if name == "ff_wcs_cold" else 10.0))
    assert status == 1
    over = [line for line in output.out.splitlines() if "over the bound" in line]
    assert len(over) == 1 and over[0].startswith("ff_wcs_cold")


@pytest.mark.parametrize("missing", ["settle_code1_us", "settled_code15_ua"])
def test_a_missing_figure_fails(study, missing):
    status, _, output = study(lambda name: figures(missing=(missing,)))
    assert status == 1
    assert f"printed no {missing}" in output.err


def test_a_missing_netlist_fails(study, tmp_path):
    status, _, output = study(lambda name: figures(), path=tmp_path / "absent.spice")
    assert status == 1
    assert "absent.spice" in output.err


def test_a_garbled_bench_output_fails(study):
    status, _, output = study(lambda name: "settle_code1_us = soon\n")
    assert status == 1
    assert "printed no settle_code1_us" in output.err


def test_a_bench_without_its_efolds_line_fails(tmp_path, monkeypatch):
    bench = tmp_path / "array_edge.sp"
    bench.write_text("title\n.param start = 5u\n.end\n")
    monkeypatch.setattr(edge, "BENCH", bench)
    with pytest.raises(spice.SpiceError, match="0 efolds lines"):
        edge.deck("", 5.0)
