import klayout.db as db
import pytest

from bazaarcells.layout import Canvas, RuleError
from bazaarcells.primitives import DiffPair, GuardRing


def devices(pair):
    return [line.split() for line in pair.netlist().splitlines()[1:-1]]


def width(device):
    return float(device[6].removeprefix("w=").removesuffix("u"))


@pytest.mark.parametrize(
    "pair, message",
    [
        (DiffPair(kind="nokit"), "'nokit'"),
        (DiffPair(units=10), "got 10"),
        (DiffPair(units=3), "even number"),
        (DiffPair(units=0), "even number"),
        (DiffPair(fingers=9), "got 9"),
        (DiffPair(fingers=0), "got 0"),
        (DiffPair(w=0.29), "w = 0.29"),
        (DiffPair(w=10.01), "w = 10.01"),
        (DiffPair(w=2.005), "10 nm"),
        (DiffPair(l=0.395), "l = 0.395"),
        (DiffPair(kind="nmos", l=0.445), "l = 0.445"),
        (DiffPair(l=10.01), "l = 10.01"),
        (DiffPair(l=0.453), "grid"),
        (DiffPair(ring=GuardRing(clearance=0.615)), "NW.f1"),
        (DiffPair(kind="nmos", ring=GuardRing(clearance=0.265)), "clearance 0.265"),
        (DiffPair(kind="nmos", ring=GuardRing(clearance=0.395)), "clearance 0.395 um is outside 0.4 to 5 um"),
    ],
)
def test_illegal_pairs_fail(kit, pair, message):
    with pytest.raises(RuleError, match=message):
        pair.check(kit)


def test_limits_themselves_pass(kit):
    DiffPair(w=0.3, l=0.4, units=2, fingers=1, ring=GuardRing(width=0.3, clearance=0.62)).check(kit)
    DiffPair(kind="nmos", w=0.3, l=0.45, ring=GuardRing(clearance=0.4)).check(kit)
    DiffPair(w=10, l=10, units=8, fingers=8, ring=GuardRing(width=2.0, clearance=5.0)).check(kit)


def test_boolean_fingers_fail(kit):
    with pytest.raises(RuleError):
        DiffPair(fingers=True).check(kit)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_order_is_abba_repeated(units):
    assert DiffPair(units=units).order() == ["A", "B", "B", "A"] * (units // 2)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_each_side_has_as_many_flipped_devices_as_not(units):
    row = DiffPair(units=units).row("", "D1", "D2", "G1", "G2", "S", "B")
    for drain in ("D1", "D2"):
        flips = [device.flip for device in row.devices if device.drain == drain]
        assert len(flips) == units
        assert flips.count(True) == flips.count(False)


@pytest.mark.parametrize("kind, model", [("pmos", "sg13_hv_pmos"), ("nmos", "sg13_hv_nmos")])
@pytest.mark.parametrize("units, fingers", [(2, 1), (4, 3), (8, 8)])
def test_both_sides_have_the_same_width(kind, model, units, fingers):
    pair = DiffPair(kind=kind, units=units, fingers=fingers)
    totals = {"D1": 0.0, "D2": 0.0}
    for device in devices(pair):
        assert device[5] == model
        if device[1] in totals:
            totals[device[1]] += width(device)
            assert device[2:5] == [{"D1": "G1", "D2": "G2"}[device[1]], "S", "B"]
    assert totals["D1"] == totals["D2"] == pytest.approx(units * fingers * pair.w)


@pytest.mark.parametrize("kind, ports", [("pmos", "D1 D2 G1 G2 S B VSS"), ("nmos", "D1 D2 G1 G2 S B")])
def test_ports_are_in_order(kind, ports):
    assert DiffPair(kind=kind).netlist().splitlines()[0] == f".subckt diff_pair {ports}"


def test_dummies_sit_on_the_body_and_names_are_unique():
    rows = devices(DiffPair(units=4))
    assert rows[0][1:5] == rows[-1][1:5] == ["B"] * 4
    assert len({device[0] for device in rows}) == len(rows)
    assert not any(field.startswith("m=") for device in rows for field in device)


@pytest.mark.parametrize("pair", [DiffPair(), DiffPair(kind="nmos")], ids=["pmos", "nmos"])
def test_every_port_is_a_metal3_label(pair):
    canvas = Canvas()
    cell = pair.draw(canvas)
    canvas.flatten(cell)
    assert [top.name for top in canvas.layout.top_cells()] == [pair.name]
    layer = canvas.layout.find_layer(30, 25)
    labels = [shape.text for shape in cell.shapes(layer).each()]
    assert sorted(text.string for text in labels) == sorted(pair.ports())
    metal3 = db.Region(cell.shapes(canvas.index("Metal3")))
    for text in labels:
        assert metal3.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1
