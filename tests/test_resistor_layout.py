import klayout.db as db
import pytest

from bazaarcells.checks.layout import main
from bazaarcells.checks.resistor_layout import check_resistor
from bazaarcells.primitives import GuardRing, Resistor
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
SHORT = dict(l=2.0, segments=4, bits=0)


class Reordered(Resistor):
    """A resistor drawn in a given row order: D a dummy, A and B segments of the two strings."""

    def __init__(self, order, **sizes):
        super().__init__(**sizes)
        object.__setattr__(self, "_order", order)

    def order(self):
        return list(self._order)


def problems(path):
    return check_resistor(path).problems


@pytest.mark.parametrize("instance", [
    Resistor(name="resistor_trim"),
    Resistor(segments=2, ratio=4, bits=0, name="resistor_ratio"),
    Resistor(w=0.5, l=0.5, segments=1, bits=0, space=0.18, ring=GuardRing(width=0.3, clearance=0.5), name="small"),
], ids=lambda instance: instance.name)
def test_built_resistors_pass(write_cell, instance):
    report = check_resistor(write_cell(instance.draw))
    assert report.passed, report.problems
    assert sum(segment.dummy() for segment in report.segments) == 2


def test_strings_are_found_by_their_end_nets(write_cell):
    report = check_resistor(write_cell(Resistor(segments=2, ratio=4, bits=0, name="ratio").draw))
    assert [len(string) for string in report.strings] == [8, 2]
    report = check_resistor(write_cell(Resistor(name="trim").draw))
    assert [len(string) for string in report.strings] == [21]


@pytest.mark.parametrize("order, end, other", [("AAAAD", "left", "right"), ("DAAAA", "right", "left")])
def test_string_missing_its_end_dummy_fails(write_cell, order, end, other):
    found = problems(write_cell(Reordered(order, name=f"no_{end}", **SHORT).draw))
    assert any(f"no dummy segment at its {end} end" in problem for problem in found), found
    assert not any(f"its {other} end" in problem for problem in found)


def test_ratioed_strings_off_centre_fail(write_cell):
    found = problems(write_cell(Reordered("DAAAABBD", ratio=2, segments=2, bits=0, l=2.0, name="lopsided").draw))
    assert any("common centre" in problem for problem in found), found


@pytest.mark.parametrize("order", ["DABBAD", "DBAABD"])
def test_ratioed_strings_in_either_centred_order_pass(write_cell, order):
    assert problems(write_cell(Reordered(order, ratio=1, segments=2, bits=0, l=2.0, name="centred").draw)) == []


def test_layout_without_rppd_fails(write_cell):
    found = problems(write_cell(GuardRing().draw))
    assert found == ["no rppd segment found"]


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["--resistor", str(tmp_path / "none.gds")]) == 1
    assert "layout check ERROR" in capsys.readouterr().out


def test_main_fails_on_a_garbled_file(capsys):
    assert main(["--resistor", str(CASES / "resistor_garbled.stream")]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_main_passes_and_fails_file_by_file(write_cell, capsys):
    good = write_cell(Resistor(name="good", **SHORT).draw)
    bad = write_cell(Reordered("DAAAA", name="bad", **SHORT).draw)
    assert main(["--resistor", str(good)]) == 0
    assert main(["--resistor", str(good), str(bad)]) == 1
    out = capsys.readouterr().out
    assert "layout check PASS good" in out and "layout check FAIL bad" in out


def strap(path, segment):
    """Joins both heads of a segment with Metal1 along its body, in the written layout."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    metal1 = layout.layer(8, 0)
    half_width, half_length = segment.width / 2, segment.length / 2 + 0.3
    top.shapes(metal1).insert(db.DBox(segment.x - half_width, segment.y - half_length,
                                      segment.x + half_width, segment.y + half_length))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("index", [1, 2])
def test_segment_shorted_inside_a_row_fails(write_cell, index):
    path = write_cell(Resistor(name="shorted", **SHORT).draw)
    row = sorted(check_resistor(path).segments, key=lambda segment: segment.x)
    found = problems(strap(path, row[index]))
    assert any(f"x = {row[index].x:.3f} um inside the row" in problem for problem in found), found


def test_shorted_segment_at_a_row_end_fails(write_cell):
    path = write_cell(Reordered("DAAAA", name="shorted_end", **SHORT).draw)
    row = sorted(check_resistor(path).segments, key=lambda segment: segment.x)
    found = problems(strap(path, row[-1]))
    assert any("a net of a string" in problem for problem in found), found
