import klayout.db as db
import pytest

from bazaarcells.layout import RuleError
from bazaarcells.primitives import GuardRing, Mirror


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
        (dict(gap=5.005), "gap 5.005"),
        (dict(units=10), "got 10"),
        (dict(bus=0.605), "two Via1"),
        (dict(bus=2.005), "bus 2.005"),
        (dict(l=0.453), "grid"),
        (dict(gap=0.212), "grid"),
        (dict(bus=0.613), "grid"),
        (dict(ring=GuardRing(clearance=0.272)), "grid"),
    ],
)
def test_illegal_sizes_fail(kit, size, message):
    with pytest.raises(RuleError, match=message):
        Mirror(**size).check(kit)


def test_limits_themselves_pass(kit):
    Mirror(w=0.3, l=0.45, units=2, gap=0.21, bus=0.61).check(kit)
    Mirror(w=10, l=10, units=8, gap=5, bus=2).check(kit)


def test_orientations_alternate_by_row_half():
    mirror = Mirror(units=4)
    sides = [mirror.source_left(index) for index in range(len(mirror.order()))]
    assert sides == [True] * 5 + [False] * 5


def shapes(canvas, cell, layer):
    region = db.Region(cell.begin_shapes_rec(canvas.index(layer)))
    return [shape.bbox().to_dtype(canvas.layout.dbu) for shape in region.each()]


@pytest.mark.parametrize("bus, per_column", [(0.61, 2), (0.7, 2), (1.015, 2), (1.02, 3), (2.0, 5)])
def test_every_strip_and_the_tie_drop_a_column_of_cuts(canvas, bus, per_column):
    cell = Mirror(bus=bus).draw(canvas)
    vias = shapes(canvas, cell, "Via1")
    columns = {}
    for via in vias:
        columns.setdefault(round(via.center().x, 3), []).append(via)
    # four devices with two strips each, and the tie to the ring
    assert len(columns) == 4 * 2 + 1
    assert all(len(column) == per_column for column in columns.values())


def test_ring_meets_the_source_bus_only_under_the_vss_pin(canvas):
    mirror = Mirror()
    cell = mirror.draw(canvas)
    activ = db.Region(cell.begin_shapes_rec(canvas.index("Activ")))
    psd = db.Region(cell.begin_shapes_rec(canvas.index("pSD")))
    ring = (activ & psd).merged()
    on_ring = [via for via in shapes(canvas, cell, "Via1") if not (ring & db.Region(via.to_itype(canvas.layout.dbu))).is_empty()]
    assert len(on_ring) == 2
    pins = [shape for shape in cell.shapes(canvas.index("Metal2", "text")).each() if shape.text.string == "VSS"]
    assert len(pins) == 1
    pin = pins[0].dtext.position()
    left = ring.bbox().to_dtype(canvas.layout.dbu).left
    for via in on_ring:
        assert left < via.left and via.right < left + mirror.ring.width
        assert abs(via.center().x - pin.x) < 0.01
    assert not list(cell.shapes(canvas.index("Metal1", "text")).each())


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
