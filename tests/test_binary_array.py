import re

import klayout.db as db
import pytest

from bazaarcells import sizing
from bazaarcells.layout import Canvas, RuleError
from bazaarcells.primitives import BinaryArray, DiffPair
from bazaarcells.primitives.binary_array import FINGER_WIDTH, LEG_ORDER, LENGTH, PORTS, WEIGHTS

FULL_SCALE = 100e-6

SMALLEST = BinaryArray(unit_fingers=2, cascode_fingers=2, cascode_units=4, tail_units=1, replica_fingers=1)


def devices(array):
    return [line.split() for line in array.netlist().splitlines()[1:-1]]


def value(device, key):
    field = next(field for field in device if field.startswith(f"{key}="))
    return field.removeprefix(f"{key}=").removesuffix("u")


# parameter checks

@pytest.mark.parametrize(
    "array, message",
    [
        (BinaryArray(unit_fingers=26), "unit_fingers must be even, 2 to 24, got 26"),
        (BinaryArray(unit_fingers=15), "got 15"),
        (BinaryArray(unit_fingers=0), "got 0"),
        (BinaryArray(cascode_fingers=26), "cascode_fingers .* got 26"),
        (BinaryArray(cascode_fingers=3), "got 3"),
        (BinaryArray(cascode_units=6), "multiple of 4"),
        (BinaryArray(cascode_units=0), "got 0"),
        (BinaryArray(cascode_units=28), "got 28"),
        (BinaryArray(tail_units=0), "tail_units .* got 0"),
        (BinaryArray(tail_units=9), "tail_units .* got 9"),
        (BinaryArray(replica_fingers=0), "replica_fingers .* got 0"),
        (BinaryArray(replica_fingers=25), "replica_fingers .* got 25"),
        (BinaryArray(pair=DiffPair(kind="nmos")), "must be pmos"),
        (BinaryArray(pair=DiffPair(kind="nokit")), "must be pmos"),
        (BinaryArray(pair=DiffPair(units=10)), "got 10"),
        (BinaryArray(pair=DiffPair(l=0.395)), "l = 0.395"),
        # 5 x 240 / 16 = 75 replica leg fingers, over 64
        (BinaryArray(cascode_units=4, cascode_fingers=4, replica_fingers=5), "replica_fingers must be 1 to 4 .* got 5"),
        (BinaryArray(unit_fingers=24, cascode_units=4, cascode_fingers=2, replica_fingers=2),
         "replica_fingers must be 1 to 1 .* got 2"),
    ],
)
def test_illegal_arrays_fail(kit, array, message):
    with pytest.raises(RuleError, match=message):
        array.check(kit)


def test_limits_themselves_pass(kit):
    SMALLEST.check(kit)
    # 4 x 240 / 16 = 60 replica leg fingers
    BinaryArray(cascode_units=4, cascode_fingers=4, replica_fingers=4).check(kit)
    BinaryArray(unit_fingers=24, cascode_fingers=24, cascode_units=24, tail_units=8, replica_fingers=24,
                pair=DiffPair(w=10, l=10, units=8, fingers=8)).check(kit)


@pytest.mark.parametrize("field", ["replica_fingers", "tail_units"])
def test_boolean_counts_fail(kit, field):
    with pytest.raises(RuleError, match=f"{field} .* got True"):
        BinaryArray(**{field: True}).check(kit)


# common centroid

def test_each_weight_appears_weight_times():
    flat = [weight for row in LEG_ORDER for weight in row]
    assert sorted(WEIGHTS) == sorted(set(flat))
    for weight in WEIGHTS:
        assert flat.count(weight) == weight


def test_each_weight_is_point_symmetric_about_the_middle_unit():
    rows, columns = len(LEG_ORDER), len(LEG_ORDER[0])
    assert all(len(row) == columns for row in LEG_ORDER)
    for weight in WEIGHTS:
        places = {(row, column) for row in range(rows) for column in range(columns) if LEG_ORDER[row][column] == weight}
        assert places == {(rows - 1 - row, columns - 1 - column) for row, column in places}


# netlist

@pytest.mark.parametrize("array", [BinaryArray(), SMALLEST], ids=["default", "smallest"])
def test_legs_split_one_two_four_eight(array):
    legs = [device for device in devices(array) if re.fullmatch(r"xleg\d+_\d+", device[0])]
    assert len(legs) == 15
    fingers = {weight: 0 for weight in WEIGHTS}
    for device in legs:
        assert device[1] == "X" and device[3:5] == ["VSS", "VSS"]
        fingers[int(device[2].removeprefix("G"))] += int(value(device, "ng"))
    assert fingers == {weight: weight * array.unit_fingers for weight in WEIGHTS}


@pytest.mark.parametrize("array", [BinaryArray(), SMALLEST], ids=["default", "smallest"])
def test_legs_and_cascode_are_ten_micron_fingers_of_half_a_micron(array):
    # their dummies too, two to each of the five leg rows and four cascode rows
    sized = [device for device in devices(array) if device[0].startswith(("xleg", "xcas"))]
    assert len(sized) == 15 + array.cascode_units + 2 * (5 + 4)
    for device in sized:
        assert device[5] == "sg13_hv_nmos"
        assert float(value(device, "l")) == LENGTH
        assert float(value(device, "w")) == pytest.approx(FINGER_WIDTH * int(value(device, "ng")))


@pytest.mark.parametrize("array", [BinaryArray(), SMALLEST], ids=["default", "smallest"])
def test_netlist_ports_names_and_multipliers(array):
    lines = array.netlist().splitlines()
    assert lines[0] == f".subckt binary_array {' '.join(PORTS)}"
    assert lines[-1] == ".ends binary_array"
    names = [device[0] for device in devices(array)]
    assert len(set(names)) == len(names)
    assert not any(field.startswith("m=") for device in devices(array) for field in device)


def test_dummies_sit_on_their_row_body():
    array = BinaryArray()
    block = array.block()
    lines = {device[0]: device for device in devices(array)}
    for row in block.nmos + block.pmos:
        for end in ("dl", "dr"):
            assert lines[f"x{row.name}_{end}"][1:5] == [row.body] * 4
    assert sum(1 for device in lines.values() if len(set(device[1:5])) == 1) == 2 * len(block.nmos + block.pmos)


def test_amplifier_compares_the_sensed_node_with_vset():
    lines = {device[0]: device for device in devices(BinaryArray())}
    gates = {lines[name][2] for name in lines if name.startswith(("xpina", "xpinb"))}
    assert gates == {"SENSE", "VSET"}
    assert lines["xsx"][1:4] == ["SENSE", "ACTIVE", "X"]


# idle replica

@pytest.mark.parametrize(
    "array, fingers",
    [
        # 4 cascode fingers x (15 x 16) leg fingers / (12 x 16) cascode fingers
        (BinaryArray(), 5),
        # 1 x 30 / 8 = 3.75
        (SMALLEST, 4),
        # 24 x 360 / 576
        (BinaryArray(unit_fingers=24, cascode_fingers=24, cascode_units=24, replica_fingers=24), 15),
    ],
)
def test_replica_leg_keeps_the_legs_width_ratio(array, fingers):
    lines = {device[0]: device for device in devices(array)}
    assert lines["xrl"][1:4] == ["XR", "GR", "VSS"]
    assert (value(lines["xrl"], "w"), value(lines["xrl"], "l"), value(lines["xrl"], "ng")) == (
        f"{fingers * FINGER_WIDTH:g}", f"{LENGTH:g}", str(fingers))
    assert value(lines["xrc"], "ng") == str(array.replica_fingers)


# sizing

def test_default_legs_are_sized_by_the_sizing_code():
    array = BinaryArray()
    units = sum(WEIGHTS)
    gate_area = units * array.unit_fingers * FINGER_WIDTH * LENGTH
    design = sizing.output_array(FULL_SCALE, gate_area)
    assert design.units == units
    assert (design.finger_width, design.length) == (FINGER_WIDTH, LENGTH)
    assert design.unit_fingers == array.unit_fingers
    assert all(level <= sizing.WEAK_INVERSION for level in design.inversion.values())


def test_default_cascode_holds_the_least_weak_inversion_area():
    array = BinaryArray()
    area = array.cascode_units * array.cascode_fingers * FINGER_WIDTH * LENGTH
    assert area >= sizing.least_array_area(FULL_SCALE)


# drawing

def test_smallest_array_labels_every_port_on_metal3():
    canvas = Canvas()
    cell = SMALLEST.draw(canvas)
    canvas.flatten(cell)
    assert [top.name for top in canvas.layout.top_cells()] == [SMALLEST.name]
    labels = [shape.text for shape in cell.shapes(canvas.layout.find_layer(30, 25)).each()]
    assert sorted(text.string for text in labels) == sorted(PORTS)
    metal3 = db.Region(cell.shapes(canvas.index("Metal3")))
    for text in labels:
        assert not metal3.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).is_empty()


def test_switch_row_has_a_substrate_tie_strip_on_each_side(kit):
    # the replica leg's 10 um fingers over the switch row's eleven gate tracks reach
    # 10 + 1.05 + 0.91 x 11 = 21.06 um above the row's own strip, past LU.b
    array = BinaryArray()
    row = array.switches()
    assert row.reach() == pytest.approx(21.06)
    assert row.reach() > kit.rule("LU_b")
    canvas = Canvas()
    cell = array.draw(canvas)
    canvas.flatten(cell)
    activ = db.Region(cell.begin_shapes_rec(canvas.index("Activ")))
    ties = (activ & db.Region(cell.begin_shapes_rec(canvas.index("pSD")))).merged()
    strips = sorted(box.bottom for box in (polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in ties.each())
                    if box.width() == pytest.approx(row.length()))
    # the replica leg is the highest n+ of 10 um fingers
    n_plus = [polygon.bbox().to_dtype(canvas.layout.dbu) for polygon in (activ - ties).each()]
    top = max(box.top for box in n_plus if box.height() == pytest.approx(FINGER_WIDTH))
    assert len(strips) == 2 and strips[0] < top - FINGER_WIDTH < top < strips[1]
