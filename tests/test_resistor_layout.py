import klayout.db as db
import pytest

from bazaarcells.checks.layout import main
from bazaarcells.checks.resistor_layout import check_resistor
from bazaarcells.primitives import GuardRing, Resistor
from conftest import ROOT
from drawn import edit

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


def column(segment, margin=0.19):
    """The box of one segment's own shapes: its body and heads, with their implants and straps."""
    half_width = segment.width / 2 + margin
    half_length = segment.length / 2 + 1.6
    return db.DBox(segment.x - half_width, segment.y - half_length, segment.x + half_width, segment.y + half_length)


def move_segment(path, segment, dx):
    """Moves every shape that lies inside the segment's column by dx, or deletes them with dx None."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    inside = column(segment)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        for shape in [shape for shape in shapes.each() if shape.dbbox().inside(inside)]:
            if dx is None:
                shapes.erase(shape)
            else:
                shape.transform(db.DTrans(db.DVector(dx, 0.0)))
    layout.write(str(path))
    return path


def row_of(path):
    return sorted(check_resistor(path).segments, key=lambda segment: segment.x)


# DABBAD: moving one A or B segment by s puts the two strings s / 2 apart and each s / 4 off
# the row's centre, so 50 nm puts them 25 nm apart, and 42 and 38 nm fall each side of 10 nm
@pytest.mark.parametrize("index", [3, 4], ids=["B", "A"])
@pytest.mark.parametrize("shift, centred", [(0.05, False), (-0.05, False), (0.042, False), (-0.042, False),
                                            (0.038, True), (-0.038, True)])
def test_string_centroid_tolerance(write_cell, index, shift, centred):
    path = write_cell(Reordered("DABBAD", ratio=1, segments=2, bits=0, l=2.0, name="moved").draw)
    moved = row_of(path)[index]
    move_segment(path, moved, shift)
    report = check_resistor(path)
    assert [round(segment.x - moved.x, 3) for segment in report.segments if segment.ends == moved.ends] == [shift]
    assert all("common centre" in problem for problem in report.problems), report.problems
    assert len(report.problems) == (0 if centred else 2), report.problems


# DAABAABAAD: string B of 2 segments with one moved by 30 nm is 11.25 nm off the row's centre,
# string A of 6 only 3.75 nm, so the smaller string alone fails, whichever side it moves to
@pytest.mark.parametrize("index, shift", [(3, -0.03), (6, 0.03), (3, 0.03), (6, -0.03)])
def test_smaller_string_off_centre_fails_alone(write_cell, index, shift):
    resistor = Resistor(ratio=3, segments=2, bits=0, l=2.0, name="ratioed")
    assert "".join(resistor.order()) == "DAABAABAAD"
    path = write_cell(resistor.draw)
    move_segment(path, row_of(path)[index], shift)
    found = problems(path)
    assert len(found) == 1 and found[0].startswith("string of 2 segments"), found


@pytest.mark.parametrize("index", [0, -1], ids=["left", "right"])
@pytest.mark.parametrize("heads", ["bottom", "top", "both"])
def test_untraced_dummy_head_fails(write_cell, kit, index, heads):
    path = write_cell(Resistor(name="untraced", **SHORT).draw)
    dummy = row_of(path)[index]
    left, right = dummy.x - dummy.width / 2, dummy.x + dummy.width / 2
    bottom, top = dummy.y - dummy.length / 2, dummy.y + dummy.length / 2
    cuts = {"bottom": [(left, bottom - 1.0, right, bottom)], "top": [(left, top, right, top + 1.0)]}
    cuts["both"] = cuts["bottom"] + cuts["top"]
    edit(path, kit, "GatPoly", *cuts[heads])
    found = problems(path)
    untraced = f"segment at ({dummy.x:.3f}, {dummy.y:.3f}) has an end that no net could be traced to"
    assert untraced in found, found
    # with both heads gone the segment still looks like a dummy, so nothing else fails
    if heads == "both":
        assert found == [untraced]


@pytest.mark.parametrize("index", [0, 2], ids=["dummy", "active"])
@pytest.mark.parametrize("change, sizes", [
    ("longer", "0.5 x 2, 0.5 x 2.1"), ("shorter", "0.5 x 1.9, 0.5 x 2"), ("wider", "0.5 x 2, 0.6 x 2"),
])
def test_body_of_another_size_fails(write_cell, kit, index, change, sizes):
    path = write_cell(Resistor(name="unequal", **SHORT).draw)
    segment = row_of(path)[index]
    left, right = segment.x - segment.width / 2, segment.x + segment.width / 2
    top = segment.y + segment.length / 2
    # the body is PolyRes alone and the heads GatPoly, so the strip between them changes hands
    if change == "longer":
        strip = (left, top, right, top + 0.1)
        edit(path, kit, "PolyRes", strip, remove=False)
        edit(path, kit, "GatPoly", strip)
    elif change == "shorter":
        strip = (left, top - 0.1, right, top)
        edit(path, kit, "PolyRes", strip)
        edit(path, kit, "GatPoly", strip, remove=False)
    else:
        edit(path, kit, "PolyRes", (left - 0.05, top - segment.length, right + 0.05, top), remove=False)
    found = problems(path)
    assert len(found) == 1 and found[0].endswith(f"holds segments of unequal size: {sizes} um"), found


def test_row_of_dummies_only_fails(write_cell):
    path = write_cell(Resistor(name="lone", l=2.0, segments=1, bits=0).draw)
    assert problems(path) == []
    move_segment(path, row_of(path)[1], None)
    report = check_resistor(path)
    assert len(report.segments) == 2 and all(segment.dummy() for segment in report.segments)
    assert report.problems == ["every segment is a dummy, so no string was found"]
