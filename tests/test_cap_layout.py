from pathlib import Path

import klayout.db as db
import pytest

from bazaarcells.build import RAMP, SIGNED_OFF, VARIANTS
from bazaarcells.checks import cap_layout
from bazaarcells.checks import layout as layout_check
from bazaarcells.checks.trace import CheckError
from bazaarcells.layout import Canvas
from bazaarcells.primitives import CapArray

CASES = Path(__file__).resolve().parent / "cases"


class Shifted(CapArray):
    """The default row with its group of one swapped with the group of eight's first unit."""

    def core(self):
        core = super().core()
        middle = self.shape()[1] // 2
        core[(0, 0)], core[(0, middle)] = core[(0, middle)], core[(0, 0)]
        return core


def without_unit(path, x, y, kit):
    """Removes the MIM shape of the unit whose centre is nearest (x, y)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.layer(*kit.layer("MIM")))
    nearest = min(shapes.each(), key=lambda shape: (shape.dbbox().center() - db.DPoint(x, y)).length())
    shapes.erase(nearest)
    layout.write(str(path))
    return path


def changed_unit(path, x, y, kit, change):
    """Redraws the MIM shape of the unit whose centre is nearest (x, y) as change(box), in microns."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.layer(*kit.layer("MIM")))
    nearest = min(shapes.each(), key=lambda shape: (shape.dbbox().center() - db.DPoint(x, y)).length())
    box = nearest.dbbox()
    shapes.erase(nearest)
    shapes.insert(change(box))
    layout.write(str(path))
    return path


def island(path, box, kit, slot=0.3):
    """Cuts a slot around box out of the Metal5 sheet, so the bottom plates inside it are on a net of their own."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.layer(*kit.layer("Metal5")))
    sheet = db.Region(shapes)
    inner = db.DBox(*box)
    frame = db.Region(inner.enlarged(slot, slot).to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(sheet - frame)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("array", [CapArray(), CapArray(gap=5.04), RAMP, CapArray(side=5.0, groups=(2, 3, 6))],
                         ids=["default", "wide_gap", "ramp", "odd"])
def test_built_arrays_pass(write_cell, array):
    report = cap_layout.check_caps(write_cell(array.draw))
    assert report.passed, report.problems
    assert len(report.units) == sum(1 for _ in array.grid())
    assert sorted(len(units) for units in report.groups().values()) == sorted(array.groups)


@pytest.mark.parametrize("instance", [instance for instance in SIGNED_OFF + VARIANTS if isinstance(instance, CapArray)],
                         ids=lambda instance: instance.name)
def test_every_built_instance_passes(write_cell, instance):
    assert cap_layout.check_caps(write_cell(instance.draw)).passed


def test_group_moved_off_centre_fails(write_cell):
    report = cap_layout.check_caps(write_cell(Shifted(name="shifted").draw))
    assert any("group C1 is centred" in problem for problem in report.problems)
    assert any("group C8 is centred" in problem for problem in report.problems)


def test_port_that_reaches_no_unit_fails(kit, write_cell):
    path = write_cell(CapArray().draw)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*kit.layer("TopMetal1", "text"))).insert(db.DText("C16", db.DTrans(db.DVector(-500, -500))))
    layout.write(str(path))
    report = cap_layout.check_caps(path)
    assert report.problems == ["port C16 reaches no unit's top plate"]


def test_dummy_removed_fails(kit, write_cell):
    array = CapArray()
    path = write_cell(array.draw)
    pitch = array.pitch()
    without_unit(path, 5 * pitch + array.side / 2, -pitch + array.side / 2, kit)
    report = cap_layout.check_caps(path)
    assert any("so the dummy ring is open" in problem for problem in report.problems)


def test_core_unit_removed_fails(kit, write_cell):
    array = CapArray()
    path = write_cell(array.draw)
    without_unit(path, array.side / 2, array.side / 2, kit)
    report = cap_layout.check_caps(path)
    assert any("no unit at row 2, column 2" in problem for problem in report.problems)
    assert any("is centred" in problem for problem in report.problems)


def test_active_unit_on_the_edge_fails(kit, tmp_path):
    # a cell of the kit's units with no ring: every unit sits on the edge
    canvas = Canvas(kit)
    cell = canvas.cell("bare")
    unit = canvas.pcell("cmim", w="5u", l="5u")
    for column in range(3):
        for row in range(3):
            canvas.place(cell, unit, column * 8.0, row * 8.0)
    canvas.box(cell, "Metal5", -1, -1, 22, 22)
    canvas.flatten(cell)
    path = tmp_path / "bare.gds"
    canvas.write(cell, path)
    report = cap_layout.check_caps(path)
    assert any("on the array's edge" in problem and "not a dummy" in problem for problem in report.problems)


@pytest.mark.parametrize(
    "groups",
    [
        {"A": [(0.0, 0.0, 1.0)], "B": [(2.0, 0.0, 1.0)]},
        {"B": [(2.0, 0.0, 1.0)], "A": [(0.0, 0.0, 1.0)]},
        {"A": [(1.0, 0.0, 1.0)], "B": [(1.0, 0.5, 1.0)]},
        {"B": [(1.0, 0.5, 1.0)], "A": [(1.0, 0.0, 1.0)]},
    ],
    ids=["x_a_first", "x_b_first", "y_a_first", "y_b_first"],
)
def test_unequal_centroids_fail_in_either_order(groups):
    problems = cap_layout.check_centroid(groups, (1.0, 0.0))
    assert any("not at the array's centre" in problem for problem in problems)
    moved = [name for name, units in groups.items() if units[0][:2] != (1.0, 0.0)]
    assert all(any(f"group {name} " in problem for problem in problems) for name in moved)


def test_equal_centroids_pass_and_area_weights():
    groups = {"A": [(0.0, 0.0, 1.0), (2.0, 0.0, 1.0)], "B": [(2.5, 0.0, 1.0), (-0.5, 0.0, 1.0)],
              "C": [(0.0, 0.0, 3.0), (4.0, 0.0, 1.0)]}
    assert cap_layout.check_centroid(groups, (1.0, 0.0)) == []


def test_centroid_just_past_the_tolerance_fails():
    assert cap_layout.check_centroid({"A": [(1.011, 0.0, 1.0)]}, (1.0, 0.0))
    assert not cap_layout.check_centroid({"A": [(1.009, 0.0, 1.0)]}, (1.0, 0.0))


def test_empty_group_fails():
    assert cap_layout.check_centroid({"A": []}, (0.0, 0.0)) == ["group A holds no unit"]


def test_missing_layout_is_an_error(tmp_path):
    with pytest.raises(CheckError, match="no layout"):
        cap_layout.check_caps(tmp_path / "none.gds")


def test_garbled_layout_is_an_error():
    with pytest.raises(CheckError, match="cannot read"):
        cap_layout.check_caps(CASES / "cap_garbled_gds.txt")


def test_layout_without_units_fails(kit, tmp_path):
    canvas = Canvas(kit)
    cell = canvas.cell("empty")
    canvas.box(cell, "Metal5", 0, 0, 5, 5)
    path = tmp_path / "empty.gds"
    canvas.write(cell, path)
    report = cap_layout.check_caps(path)
    assert report.problems == ["no cap_cmim unit (MIM shape) found"]


def test_main_reports_each_layout(write_cell, tmp_path, capsys):
    good = write_cell(CapArray().draw)
    shifted = write_cell(Shifted(name="shifted").draw)
    assert layout_check.main(["--caps", str(good)]) == 0
    assert layout_check.main(["--caps", str(good), str(shifted)]) == 1
    assert layout_check.main(["--caps", str(tmp_path / "none.gds")]) == 1
    output = capsys.readouterr().out
    assert "layout check PASS cap_array" in output
    assert "layout check FAIL shifted" in output
    assert "layout check ERROR" in output


# the C8 unit in the core's first column sits at (5, 5), the dummy below it at (5, -6.8)
CORE, DUMMY = (5.0, 5.0), (5.0, -6.8)


# positions closer than GRID_TOLERANCE (10 nm) are one column or row, and moving one of
# eight C8 units by 50 nm moves its group's centroid by 6.25 nm only, so the grid alone judges
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, on_grid", [(0.05, False), (-0.05, False), (0.011, False), (-0.011, False),
                                            (0.009, True), (-0.009, True)])
def test_unit_off_its_grid_site(kit, write_cell, axis, shift, on_grid):
    path = write_cell(CapArray().draw)
    move = (shift, 0.0) if axis == "x" else (0.0, shift)
    changed_unit(path, *CORE, kit, lambda box: box.moved(*move))
    report = cap_layout.check_caps(path)
    assert report.passed == on_grid, report.problems
    if not on_grid:
        assert (report.rows, report.columns) == ((3, 18) if axis == "x" else (4, 17))
        assert all(problem.startswith("no unit at") for problem in report.problems), report.problems


@pytest.mark.parametrize("grow, sizes", [
    ((0.05, 0.05), "10 x 10, 10.1 x 10.1"), ((-0.05, -0.05), "9.9 x 9.9, 10 x 10"),
    ((0.05, 0.0), "10 x 10, 10.1 x 10"), ((0.0, -0.05), "10 x 9.9, 10 x 10"),
], ids=["larger", "smaller", "wider", "shorter"])
def test_unit_of_another_size_fails(kit, write_cell, grow, sizes):
    # a dummy keeps the centroids out of it, and the centre of the unit stays put
    path = changed_unit(write_cell(CapArray().draw), *DUMMY, kit, lambda box: box.enlarged(*grow))
    report = cap_layout.check_caps(path)
    assert report.problems == [f"units are of 2 sizes ({sizes} um), not one"]


@pytest.mark.parametrize("box", [(-0.5, -0.5, 10.5, 10.5), (-0.6, -13.5, 10.6, -1.2)], ids=["core", "dummy"])
def test_bottom_plate_on_a_second_net_fails(kit, write_cell, box):
    # the dummy's island holds its tie too, so it stays a dummy
    path = island(write_cell(CapArray().draw), box, kit)
    report = cap_layout.check_caps(path)
    assert len(report.problems) == 1 and report.problems[0].startswith("bottom plates are on 2 nets (B, net"), \
        report.problems


def test_array_of_dummies_only_fails(kit, write_cell):
    array = CapArray(groups=(1,), name="one")
    path = write_cell(array.draw)
    assert cap_layout.check_caps(path).passed

    # the core unit's plate tied down to the sheet and its port label gone
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    cut = kit.rule("TV1_a")
    centre = array.side / 2
    top.shapes(layout.layer(*kit.layer("TopVia1"))).insert(
        db.DBox(centre - cut / 2, centre - cut / 2, centre + cut / 2, centre + cut / 2))
    top.shapes(layout.layer(*kit.layer("TopMetal1", "text"))).clear()
    layout.write(str(path))
    report = cap_layout.check_caps(path)
    assert report.problems == ["every unit is a dummy, so there is no group to check"]
    assert all(unit.dummy for unit in report.units) and len(report.units) == 9
