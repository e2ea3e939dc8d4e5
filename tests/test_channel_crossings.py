import re

import pytest

from bazaarcells import spice
from bazaarcells.checks import channel, reference
from bazaarcells.checks.channel import BENCH, SCHEMATIC, deck, judge, limits, read
from bazaarcells.fit import RESISTOR_CROSSINGS
from bazaarcells.spice import SpiceError

GOOD = "dnl_abs_max_lsb = 1.200000e-01\nmonotonic = 1.000000e+00\nfull_scale_ua = 9.870000e+01\n"


def trim_lines(text):
    return [line for line in text.splitlines() if re.match(r"vt\d ", line)]


# the deck writer

@pytest.mark.parametrize("code", range(8))
def test_deck_sets_each_trim_bit_of_the_code(code):
    lines = trim_lines(deck(code))
    assert lines == [f"vt{bit} trim{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(3)]


@pytest.mark.parametrize("first, second", [(1, 4), (3, 6)], ids=["1 and 4", "3 and 6"])
def test_deck_tells_a_code_from_its_bits_reversed(first, second):
    def levels(code):
        return [line.split()[-1] for line in trim_lines(deck(code))]

    assert trim_lines(deck(first)) != trim_lines(deck(second))
    assert levels(first) == levels(second)[::-1]


def test_deck_at_code_4_is_the_bench_on_the_schematic():
    title, body = BENCH.read_text().split("\n", 1)
    assert deck(4) == "\n".join([title, ".include corner.inc", SCHEMATIC.read_text(), body])


def test_deck_keeps_every_other_bench_line():
    kept = [line for line in deck(7).splitlines() if not re.match(r"vt\d ", line)]
    bench = [line for line in BENCH.read_text().splitlines() if not re.match(r"vt\d ", line)]
    assert "xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u" in bench
    assert any(line.startswith(".nodeset ") for line in bench)
    assert set(bench) <= set(kept)


@pytest.mark.parametrize("code", [-1, 8])
def test_deck_refuses_a_code_outside_the_trim(code):
    with pytest.raises(SpiceError, match="outside 0 to 7"):
        deck(code)


# the limits, just inside and just past each

@pytest.mark.parametrize("figure, value, passed", [
    ("full_scale_ua", 85.0, True),
    ("full_scale_ua", 84.99, False),
    ("full_scale_ua", 115.0, True),
    ("full_scale_ua", 115.01, False),
    ("dnl_abs_max_lsb", 0.5, True),
    ("dnl_abs_max_lsb", 0.5001, False),
    ("monotonic", 0.0, False),
])
def test_limit_judgement(figure, value, passed):
    figures = dict(full_scale_ua=100.0, dnl_abs_max_lsb=0.1, monotonic=1.0)
    figures[figure] = value
    verdict = judge(figures, limits())
    assert verdict[figure] is passed
    assert all(verdict[name] for name in verdict if name != figure)


def test_limits_are_the_spec_rows():
    assert limits() == {"dnl_abs_max_lsb": (None, 0.5), "monotonic": (1, None), "full_scale_ua": (85, 115)}


# missing and garbled output

def test_read_takes_the_printed_figures():
    assert read(GOOD, "tt") == {"full_scale_ua": 98.7, "dnl_abs_max_lsb": 0.12, "monotonic": 1.0}


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("full_scale_ua = 9.870000e+01\n", ""), "no full_scale_ua"),
    (GOOD.replace("monotonic = 1.000000e+00", "monotonic"), "no monotonic"),
    (GOOD.replace("9.870000e+01", "9.87e+01 uA"), "no full_scale_ua"),
    (GOOD.replace("1.200000e-01", "nan"), "dnl_abs_max_lsb = nan"),
    (GOOD.replace("monotonic = 1.000000e+00", "monotonic = 5.000000e-01"), "not 0 or 1"),
    ("", "no full_scale_ua"),
], ids=["missing", "no value", "garbled", "nan", "half monotonic", "empty"])
def test_read_refuses_a_missing_or_garbled_figure(output, message):
    with pytest.raises(SpiceError, match=message):
        read(output, "tt")


def fake_runs(monkeypatch, rect_output):
    trims = {name: (1 if name.startswith("ss") else 7) for name in (corner.name for corner in RESISTOR_CROSSINGS)}
    monkeypatch.setattr(reference, "run", lambda bench, corner, folder=None, cell=None: {
        f"iref_code{code}_na": 400.0 * 1.06 ** (code - trims[corner.name]) for code in range(8)})
    monkeypatch.setattr(spice, "run", lambda text, folder, corner=None: rect_output(text, corner))


def test_main_fails_on_a_garbled_run(monkeypatch, capsys, tmp_path):
    fake_runs(monkeypatch, lambda text, corner: "full_scale_ua = ????\n" if corner.name == "ff_wcs_hot" else GOOD)
    assert channel.main(["--crossings", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "printed no full_scale_ua at ff_wcs_hot" in captured.err
    assert "yes" not in captured.out


def test_main_fails_on_an_ngspice_error(monkeypatch, capsys, tmp_path):
    def failed(text, corner):
        raise SpiceError("ngspice failed in somewhere")

    fake_runs(monkeypatch, failed)
    assert channel.main(["--crossings", "--folder", str(tmp_path)]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_main_prints_untrimmed_misses_and_passes_when_the_trim_restores(monkeypatch, capsys, tmp_path):
    def output(text, corner):
        if "vt2 trim2 0 {vdd}" in text and "vt0 trim0 0 0" in text:
            return GOOD.replace("9.870000e+01", "1.2e+02" if corner.process == "ss" else "8.0e+01")
        return GOOD

    fake_runs(monkeypatch, output)
    assert channel.main(["--crossings", "--folder", str(tmp_path)]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[1:]]
    assert [(row[0], int(row[1])) for row in rows] == [
        (corner.name, code) for corner in RESISTOR_CROSSINGS for code in (4, 1 if corner.process == "ss" else 7)]
    assert [row[3] for row in rows] == ["no", "yes"] * 4


def test_main_fails_when_a_trimmed_row_misses(monkeypatch, capsys, tmp_path):
    fake_runs(monkeypatch, lambda text, corner: GOOD.replace("1.200000e-01", "5.001e-01"))
    assert channel.main(["--crossings", "--folder", str(tmp_path)]) == 1
    assert "4 trimmed row(s) miss a limit" in capsys.readouterr().err


# the corners

def test_the_corners_are_the_four_crossings():
    assert channel.RESISTOR_CROSSINGS == RESISTOR_CROSSINGS
    assert [(corner.process, corner.res, corner.cap, corner.vdd, corner.temp) for corner in RESISTOR_CROSSINGS] == [
        ("ss", "bcs", "bcs", 3.63, -40), ("ss", "bcs", "bcs", 3.63, 85),
        ("ff", "wcs", "wcs", 2.97, -40), ("ff", "wcs", "wcs", 2.97, 85),
    ]
