import re

import klayout.db as db
import pytest

from bazaarcells.layout import GRID, RuleError, grid_point
from bazaarcells.primitives import BinaryArray, CapArray, DiffPair, GuardRing, Mirror, RatioMirror
from bazaarcells.primitives.cap_array import BUS, FEED

RANGE = re.compile(r"outside (?:the kit's range )?(?P<low>[\d.]+) to (?P<high>[\d.]+) um")
PAIR_RING_CLEARANCE = 0.65


def steps(low, high):
    """Every value from low to high in 5 nm steps."""
    return [round(low + index * 0.005, 3) for index in range(round((high - low) / 0.005) + 1)]


RING_WIDTHS = steps(0.3, 0.4)
LENGTHS = steps(0.4, 0.5)
NMOS_CLEARANCES = steps(0.3, 0.45)
UNIT_SETS = [(1, 1), (1, 16), (16, 16), (1,) * 6, (2, 7), (3, 5, 1), (1, 1, 4, 12), (16, 4, 4, 4, 2, 2), (5, 5, 5, 5, 5, 7)]


def sweep():
    cases = []
    for width in RING_WIDTHS:
        cases.append(pytest.param(Mirror(ring=GuardRing(width=width)), "width", width, id=f"mirror-ring{width:g}"))
    for length in LENGTHS:
        cases.append(pytest.param(Mirror(w=2, l=length), "l", length, id=f"mirror-l{length:g}"))
    for kind in ("pmos", "nmos"):
        for width in RING_WIDTHS:
            ring = GuardRing(width=width, clearance=PAIR_RING_CLEARANCE)
            cases.append(pytest.param(DiffPair(kind=kind, ring=ring), "width", width, id=f"{kind}-ring{width:g}"))
        for fingers in (1, 2):
            for length in LENGTHS:
                cases.append(pytest.param(DiffPair(kind=kind, l=length, fingers=fingers), "l", length,
                                          id=f"{kind}-l{length:g}-f{fingers}"))
    for kind in ("pmos", "nmos"):
        for width in RING_WIDTHS:
            ring = GuardRing(width=width, clearance=PAIR_RING_CLEARANCE)
            cases.append(pytest.param(RatioMirror(kind=kind, units=(1, 3), ring=ring), "width", width,
                                      id=f"mirror-{kind}-ring{width:g}"))
        for fingers in (1, 3):
            for rows in (1, 2):
                for length in LENGTHS:
                    mirror = RatioMirror(kind=kind, w=1, l=length, units=(1, 2), fingers=fingers, rows=rows)
                    cases.append(pytest.param(mirror, "l", length, id=f"mirror-{kind}-l{length:g}-f{fingers}-r{rows}"))
        for width in steps(0.3, 0.5)[::2]:
            cases.append(pytest.param(RatioMirror(kind=kind, w=width, l=0.5, units=(2, 3), fingers=2), "w", width,
                                      id=f"mirror-{kind}-w{width:g}"))
        for units in UNIT_SETS:
            for rows in (1, 2):
                mirror = RatioMirror(kind=kind, w=0.5, l=0.5, units=units, rows=rows)
                cases.append(pytest.param(mirror, "units", sum(units), id=f"mirror-{kind}-units{units}-r{rows}"))
    for clearance in NMOS_CLEARANCES:
        ring = GuardRing(clearance=clearance)
        cases.append(pytest.param(RatioMirror(kind="nmos", units=(1, 3), ring=ring), "clearance", clearance,
                                  id=f"mirror-nmos-clearance{clearance:g}"))
    return cases


@pytest.mark.parametrize("instance, name, value", sweep())
def test_legal_size_draws_and_any_other_is_refused_by_its_range(canvas, instance, name, value):
    try:
        instance.draw(canvas)
    except RuleError as error:
        message = str(error)
        assert re.search(rf"\b{name}\b", message) and f"{value:g}" in message, message
        found = RANGE.search(message)
        assert found, message
        assert not float(found["low"]) <= value <= float(found["high"]), message


@pytest.mark.parametrize(
    "instance",
    [
        Mirror(ring=GuardRing(width=0.305)),
        DiffPair(l=0.425),
        DiffPair(kind="nmos", l=0.455),
        DiffPair(l=0.425, fingers=3, ring=GuardRing(width=0.305, clearance=PAIR_RING_CLEARANCE)),
        BinaryArray(pair=DiffPair(l=0.425)),
    ],
    ids=["mirror odd ring", "pmos odd length", "nmos odd length", "pmos odd length and ring", "array odd pair length"],
)
def test_odd_steps_draw(canvas, instance):
    instance.draw(canvas)


@pytest.mark.parametrize("value, point", [(0.15, 0.15), (0.1525, 0.15), (0.1524, 0.15), (0.1526, 0.155),
                                          (-0.1525, -0.155), (0.3 - 1e-12, 0.3), (0.3 + 1e-12, 0.3)])
def test_grid_point_takes_the_lower_point_halfway(value, point):
    assert grid_point(value) == pytest.approx(point, abs=1e-9)


def boxes(canvas, cell, layer):
    return [shape.dbox for shape in cell.shapes(canvas.index(layer)).each() if shape.is_box()]


@pytest.mark.parametrize("width", [0.3, 0.305, 0.315, 0.395])
@pytest.mark.parametrize(
    "make",
    [
        lambda ring: Mirror(ring=ring),
        lambda ring: DiffPair(ring=GuardRing(width=ring.width, clearance=PAIR_RING_CLEARANCE)),
        lambda ring: DiffPair(kind="nmos", ring=GuardRing(width=ring.width, clearance=PAIR_RING_CLEARANCE)),
    ],
    ids=["mirror", "pmos pair", "nmos pair"],
)
def test_ring_tie_and_its_pad_lie_on_the_ring(canvas, kit, make, width):
    cell = make(GuardRing(width=width)).draw(canvas)
    dbu = canvas.layout.dbu
    activ = db.Region(cell.begin_shapes_rec(canvas.index("Activ")))
    implant = db.Region(cell.begin_shapes_rec(canvas.index("pSD")))
    ring = (activ & implant).merged()
    left = ring.bbox().to_dtype(dbu).left
    right = left + width

    ties = [cut for cut in boxes(canvas, cell, "Via1") if cut.left < right]
    assert ties
    enclosure = kit.rule("V1_c1")
    for cut in ties:
        assert cut.left - left >= enclosure - 1e-6 and right - cut.right >= enclosure - 1e-6
        for pad in boxes(canvas, cell, "Metal1"):
            if pad.overlaps(cut):
                assert (db.Region(pad.to_itype(dbu)) - ring).is_empty(), pad


# ratioed rows whose pitch, or side and gap, are odd numbers of grid steps
ODD_GRID_ARRAYS = [
    CapArray(side=10.52, gap=7.855, groups=(2, 2, 14, 1, 2, 6, 2), name="odd_pitch"),
    CapArray(side=5.415, gap=7.405, groups=(2, 2, 2, 4, 2, 16, 2, 2), name="odd_side"),
]


@pytest.mark.parametrize("array", ODD_GRID_ARRAYS, ids=lambda array: array.name)
def test_cap_row_shapes_keep_their_width_on_an_odd_grid(canvas, kit, array):
    nominal = {
        "TopMetal1": (kit.rule("TM1_a"), BUS),
        "TopMetal2": (FEED,),
        "TopVia1": (kit.rule("TV1_a"),),
        "TopVia2": (kit.rule("TV2_a"),),
    }
    cell = array.draw(canvas)
    dbu = canvas.layout.dbu
    step = round(GRID / dbu)
    for layer, widths in nominal.items():
        allowed = {round(width / dbu) for width in widths}
        shapes = [shape.bbox() for shape in cell.shapes(canvas.index(layer)).each()]
        assert shapes, layer
        for box in shapes:
            assert all(edge % step == 0 for edge in (box.left, box.bottom, box.right, box.top)), (layer, box.to_dtype(dbu))
            assert box.width() in allowed or box.height() in allowed, (layer, box.to_dtype(dbu))
            if layer.startswith("TopVia"):
                assert box.width() == box.height(), (layer, box.to_dtype(dbu))


@pytest.mark.parametrize("array", ODD_GRID_ARRAYS, ids=lambda array: array.name)
def test_cap_row_meets_the_top_metal_rules_on_an_odd_grid(canvas, kit, array):
    cell = array.draw(canvas)
    dbu = canvas.layout.dbu

    def region(layer):
        return db.Region(cell.begin_shapes_rec(canvas.index(layer))).merged()

    def steps(rule):
        return round(kit.rule(rule) / dbu)

    top1, top2, via1, via2 = region("TopMetal1"), region("TopMetal2"), region("TopVia1"), region("TopVia2")
    assert top1.width_check(steps("TM1_a")).is_empty()
    assert top1.space_check(steps("TM1_b")).is_empty()
    assert top2.width_check(steps("TM2_a")).is_empty()
    assert top2.space_check(steps("TM2_b")).is_empty()
    assert (via2 - top2).is_empty() and top2.enclosing_check(via2, steps("TV2_d")).is_empty()
    assert (via2 - top1).is_empty() and top1.enclosing_check(via2, steps("TV2_c")).is_empty()
    assert (via1 - top1).is_empty() and top1.enclosing_check(via1, steps("TV1_d")).is_empty()
