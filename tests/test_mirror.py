import klayout.db as db
import pytest

from bazaarcells.layout import RuleError
from bazaarcells.primitives import Mirror


def test_netlist_is_abba_with_grounded_dummies():
    lines = Mirror().netlist().splitlines()
    assert lines[0] == ".subckt mirror IN OUT VSS"
    devices = [line.split() for line in lines[1:-1]]
    assert [device[0] for device in devices] == ["xd0", "xa1", "xb2", "xb3", "xa4", "xd5"]
    assert devices[0][1:5] == ["VSS"] * 4 and devices[-1][1:5] == ["VSS"] * 4
    assert devices[1][1:5] == ["IN", "IN", "VSS", "VSS"]
    assert devices[2][1:5] == ["OUT", "IN", "VSS", "VSS"]


def test_four_units_repeat_the_pattern():
    assert Mirror(units=4).order() == ["D", "A", "B", "B", "A", "A", "B", "B", "A", "D"]


@pytest.mark.parametrize(
    "size, message",
    [
        (dict(w=0.29), "w = 0.29"),
        (dict(w=10.01), "w = 10.01"),
        (dict(l=0.44), "l = 0.44"),
        (dict(l=10.01), "l = 10.01"),
        (dict(w=2.005), "10 nm"),
        (dict(units=3), "even"),
        (dict(units=0), "even"),
        (dict(gap=0.2), "Act.b"),
    ],
)
def test_illegal_sizes_fail(kit, size, message):
    with pytest.raises(RuleError, match=message):
        Mirror(**size).check(kit)


def test_limits_themselves_pass(kit):
    Mirror(w=0.3, l=0.45, units=2, gap=0.21).check(kit)
    Mirror(w=10, l=10).check(kit)


def test_ports_are_labelled_on_metal(canvas):
    cell = Mirror().draw(canvas)
    labels = set()
    for layer in ("Metal1", "Metal2"):
        labels |= {shape.text.string for shape in cell.shapes(canvas.index(layer, "text")).each()}
    assert labels == {"IN", "OUT", "VSS"}


def test_every_unit_is_the_same_pcell(canvas):
    cell = Mirror().draw(canvas)
    children = {canvas.layout.cell(instance.cell_index).name for instance in cell.each_inst()}
    assert len(children) == 1
    assert sum(1 for _ in cell.each_inst()) == 6
    gates = db.Region(cell.begin_shapes_rec(canvas.index("GatPoly"))) & db.Region(
        cell.begin_shapes_rec(canvas.index("Activ"))
    )
    assert gates.merged().count() == 6
