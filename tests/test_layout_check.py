from dataclasses import replace

import klayout.db as db
import pytest
from drawn import (
    Mos, array_legs, array_others, bounds, edit, mirror_row, pair_row, ring_side, write_devices, write_pmos,
)

from bazaarcells.blocks import Reference
from bazaarcells.blocks.assembly import CUT, STUB, stack_up, take_pins
from bazaarcells.build import SIGNED_OFF, VARIANTS
from bazaarcells.checks.layout import check_layout, main, outside_every_ring
from bazaarcells.checks.trace import CheckError
from bazaarcells.layout import Canvas
from bazaarcells.primitives import BinaryArray, CapArray, GuardRing, Mirror, Resistor, Transistor, binary_array


class Reordered(Mirror):
    def __init__(self, order, **sizes):
        super().__init__(**sizes)
        object.__setattr__(self, "_order", order)

    def order(self):
        return list(self._order)


class OneSided(Mirror):
    def source_left(self, index):
        return self.order()[index] == "A"


def problems(path, mode="matched"):
    return check_layout(path, mode=mode).problems


def test_signed_off_mirror_passes(write_cell):
    report = check_layout(write_cell(Mirror().draw))
    assert report.passed, report.problems
    assert [device.role() for device in sorted(report.devices, key=lambda device: device.x)] == [
        "dummy", "IN", "OUT", "OUT", "IN", "dummy",
    ]


def test_reversed_centroid_order_passes(write_cell):
    assert problems(write_cell(Reordered("DBAABD").draw)) == []


def test_swapped_centroid_order_fails(write_cell):
    found = problems(write_cell(Reordered("DAABBD").draw))
    assert any("common centre" in problem for problem in found)


def test_missing_dummy_fails_at_either_end(write_cell):
    left = problems(write_cell(Reordered("ABBAD").draw, "left"))
    right = problems(write_cell(Reordered("DABBA").draw, "right"))
    assert any("left end" in problem for problem in left) and not any("right end" in problem for problem in left)
    assert any("right end" in problem for problem in right) and not any("left end" in problem for problem in right)


def test_ring_with_a_gap_fails(write_cell, kit):
    path = write_cell(Mirror().draw)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    activ = layout.layer(*kit.layer("Activ"))
    region = db.Region(top.shapes(activ))
    ring_box = region.bbox()
    notch = db.Box(ring_box.left - 10, ring_box.center().y - 200, ring_box.left + 2000, ring_box.center().y + 200)
    top.shapes(activ).clear()
    top.shapes(activ).insert(region - db.Region(notch))
    layout.write(str(path))
    found = problems(path)
    assert any("no closed guard ring" in problem for problem in found)


def test_ring_one_grid_step_too_thin_fails_and_the_minimum_passes(write_cell, kit):
    assert problems(write_cell(GuardRing(width=0.30).draw, "ring_min"), mode="ring") == []

    # the ring refuses to draw below 0.30 um, so its right side is thinned afterwards
    path = write_cell(GuardRing(width=0.30).draw, "ring_thin")
    left, bottom, right, top = bounds(path, kit)
    for name in ("Activ", "Metal1"):
        edit(path, kit, name, (right - 0.005, bottom, right, top))
    found = problems(path, mode="ring")
    assert any("thinner than 0.30" in problem for problem in found)


@pytest.mark.parametrize(
    "activ, gate, message",
    [
        ((20, 0, 22, 2), (20.8, -0.2, 21.3, 2.2), "outside every closed guard ring"),
        ((20.2, 0.0, 21.0, 2.0), (20.1, -0.2, 21.1, 2.2), "no net could be traced"),
    ],
    ids=["device outside the ring", "gate with no diffusion beside it"],
)
def test_added_device_fails(write_cell, kit, activ, gate, message):
    path = write_cell(GuardRing().draw)
    edit(path, kit, "Activ", activ, remove=False)
    edit(path, kit, "GatPoly", gate, remove=False)
    assert any(message in problem for problem in problems(path, mode="ring"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no layout"):
        check_layout(tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is not a stream file\n" * 10)
    with pytest.raises(CheckError, match="cannot read"):
        check_layout(garbled)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="2 top cells"):
        check_layout(path)


def test_command_exit_codes(write_cell, tmp_path, capsys):
    good = write_cell(Mirror().draw)
    assert main([str(good)]) == 0
    bad = write_cell(Reordered("DAABBD").draw, "swapped")
    assert main([str(bad)]) == 1
    assert main([str(tmp_path / "absent.gds")]) == 1
    assert "layout check FAIL mirror" in capsys.readouterr().out


def test_ring_without_contacts_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    outer = bounds(path, kit)
    sides = [ring_side(outer, GuardRing().width, side, corners=True) for side in ("bottom", "top", "left", "right")]
    edit(path, kit, "Cont", *sides)
    found = problems(path, mode="ring")
    assert any("carries no contacts" in problem for problem in found)


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_side_without_contacts_fails(write_cell, kit, side):
    path = write_cell(GuardRing().draw)
    edit(path, kit, "Cont", ring_side(bounds(path, kit), GuardRing().width, side))
    found = [problem for problem in problems(path, mode="ring") if "no contact on its" in problem]
    assert len(found) == 1 and f"no contact on its {side} side" in found[0], found


def test_ring_partly_bare_of_metal1_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    left, bottom, right, top = bounds(path, kit)
    middle = (left + right) / 2
    edit(path, kit, "Metal1", (middle - 0.5, top - 0.5, middle + 0.5, top))
    found = problems(path, mode="ring")
    assert any("not covered by Metal1" in problem for problem in found)


def test_ring_in_nwell_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    left, bottom, right, top = bounds(path, kit)
    edit(path, kit, "NWell", (left - 1, bottom - 1, right + 1, top + 1), remove=False)
    found = problems(path, mode="ring")
    assert any("sits in NWell" in problem for problem in found)


def test_unlabelled_ring_fails(tmp_path):
    path = tmp_path / "unlabelled.gds"
    write_devices(path, mirror_row("DABBAD"), label=False)
    found = problems(path)
    assert any("no label naming its net" in problem for problem in found)


def test_ring_with_no_device_fails(tmp_path):
    canvas = Canvas()
    cell = canvas.cell("empty")
    GuardRing().enclose(canvas, cell, (0, 0, 4, 4))
    path = tmp_path / "empty.gds"
    canvas.write(cell, path)
    assert any("no NMOS or PMOS gate found" in problem for problem in problems(path, mode="ring"))


def test_drawn_row_passes(tmp_path):
    path = tmp_path / "row.gds"
    write_devices(path, mirror_row("DABBAD"))
    assert problems(path) == []


# one of the two A devices moved by 35 nm puts each group 8.75 nm off the common centre, 45 nm puts it 11.25 nm off
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, centred", [(0.035, True), (0.045, False)])
def test_centroid_tolerance(tmp_path, axis, shift, centred):
    devices = mirror_row("DABBAD")
    moved = devices[4]
    devices[4] = replace(moved, **{axis: getattr(moved, axis) + shift})
    path = tmp_path / "shifted.gds"
    write_devices(path, devices)
    found = problems(path)
    assert all("common centre" in problem for problem in found), found
    assert bool(found) != centred, found


def test_centroid_is_weighted_by_area(tmp_path):
    # the plain mean of the gate centres is centred, the area-weighted one is not
    devices = mirror_row("DABBAD", pitch=4.0)
    devices[1] = replace(devices[1], l=2.0)
    path = tmp_path / "unequal.gds"
    write_devices(path, devices)
    found = problems(path)
    assert any("devices on IN are centred at (8.000" in problem for problem in found), found


def test_centroid_y_is_weighted_by_area(tmp_path):
    # the second row's A devices have twice the gate area: IN's y is 3.5 * 8 / 12 and the
    # common one 3.5 * 12 / 20, where the plain means would all be 1.75
    devices = mirror_row("DABBAD", pitch=4.0) + mirror_row("DBAABD", y=3.5, pitch=4.0)
    for index in (8, 9):
        devices[index] = replace(devices[index], l=2.0)
    path = tmp_path / "two_rows_unequal.gds"
    write_devices(path, devices)
    assert problems(path) == [
        "devices on IN are centred at (10.000, 2.333), not at the common centre (10.000, 2.100)",
        "devices on OUT are centred at (10.000, 1.750), not at the common centre (10.000, 2.100)",
    ]


def test_end_device_with_its_gate_on_a_signal_is_no_dummy(tmp_path):
    devices = mirror_row("DABBAD")
    devices[0] = replace(devices[0], gate="IN")
    path = tmp_path / "gated.gds"
    write_devices(path, devices)
    found = problems(path)
    assert any("no dummy at its left end (gate IN" in problem for problem in found), found


def test_two_rows_with_their_dummies_pass(tmp_path):
    path = tmp_path / "two_rows.gds"
    write_devices(path, mirror_row("DABBAD") + mirror_row("DBAABD", y=3.5))
    assert problems(path) == []


# rows are told apart at 0.1 um, so a right dummy 95 nm off its row still ends it and one 105 nm off does not
@pytest.mark.parametrize("shift, one_row", [(0.095, True), (0.105, False), (-0.105, False)])
def test_row_tolerance(tmp_path, shift, one_row):
    devices = mirror_row("DABBAD")
    devices[-1] = replace(devices[-1], y=shift)
    path = tmp_path / "dummy_off_row.gds"
    write_devices(path, devices)
    found = problems(path)
    assert found == ([] if one_row else ["row at y = 0.000 um has no dummy at its right end (IN at x = 10.000)"])


def test_second_row_missing_its_right_dummy_fails(tmp_path):
    path = tmp_path / "short_row.gds"
    write_devices(path, mirror_row("DABBAD") + mirror_row("DABBA", y=3.5))
    found = problems(path)
    assert found == ["row at y = 3.500 um has no dummy at its right end (IN at x = 10.000)"]


def test_activ_across_a_ring_edge_counts_as_outside():
    ring = db.Region(db.Box(0, 0, 10000, 8000)) - db.Region(db.Box(1000, 1000, 9000, 7000))
    inner = db.Box(2000, 2000, 4000, 4000)
    across = db.Box(8000, 3000, 12000, 4000)
    beyond = db.Box(14000, 3000, 15000, 4000)
    outside = outside_every_ring(db.Region([inner, across, beyond]), list(ring.each()))
    assert sorted(polygon.bbox() for polygon in outside.each()) == [across, beyond]


def test_nmos_activ_across_the_ring_fails(tmp_path, kit):
    path = tmp_path / "across.gds"
    left, bottom, right, top = write_devices(path, mirror_row("DABBAD"), ring=GuardRing(clearance=1.0))
    edit(path, kit, "Activ", (right - 1.3, 0.5, right + 0.5, 0.8), remove=False)
    found = problems(path)
    start = right + kit.rule("pSD_c")
    assert any(problem.startswith(f"NMOS Activ at ({start:.3f}, 0.500) is outside") for problem in found), found


def test_sources_on_one_side_in_each_group_fail(write_cell):
    found = problems(write_cell(OneSided().draw))
    assert found == [
        "devices on IN are unequal in orientation: 0 with IN on the left, 2 with VSS on the left",
        "devices on OUT are unequal in orientation: 2 with OUT on the left, 0 with VSS on the left",
    ]


@pytest.mark.parametrize("swapped, counts", [(False, "1 with OUT on the left, 2 with VSS on the left"),
                                             (True, "2 with OUT on the left, 1 with VSS on the left")])
def test_orientation_one_apart_fails(tmp_path, swapped, counts):
    devices = mirror_row("DABBBAD")
    if swapped:
        devices = [replace(device, left=device.right, right=device.left) for device in devices]
    path = tmp_path / "odd_group.gds"
    write_devices(path, devices)
    assert problems(path) == [f"devices on OUT are unequal in orientation: {counts}"]


# binary array

class HalfEights(BinaryArray):
    def legs(self):
        rows = []
        for row in super().legs():
            devices = tuple(
                replace(device, fingers=device.fingers // 2) if device.gate == "G8" else device for device in row.devices
            )
            rows.append(replace(row, devices=devices))
        return rows


def array_problems(path, devices):
    write_devices(path, devices)
    return problems(path, mode="array")


def legs_on(devices, gate):
    return [index for index, device in enumerate(devices) if device.gate == gate]


def test_drawn_array_passes_without_judging_its_other_devices(tmp_path):
    path = tmp_path / "array.gds"
    write_devices(path, array_legs() + array_others())
    report = check_layout(path, mode="array")
    assert report.passed, report.problems
    assert report.leg_net == "X"
    assert {gate: len(devices) for gate, devices in report.legs.items()} == {"G1": 2, "G2": 4, "G4": 8, "G8": 16}


# two point-symmetric G8 fingers of 2 um2 grown to 2.12 or 2.2 um2 put G8 at 8.06 or 8.1 units
@pytest.mark.parametrize("w, ratio_held", [(2.12, True), (2.2, False)])
def test_leg_area_ratio_tolerance(tmp_path, w, ratio_held):
    devices = array_legs()
    eights = legs_on(devices, "G8")
    for index in (eights[0], eights[-1]):
        devices[index] = replace(devices[index], w=w)
    found = array_problems(tmp_path / "ratio.gds", devices)
    assert all("not 1 : 2 : 4 : 8" in problem for problem in found), found
    assert bool(found) != ratio_held, found


# one of the two G1 fingers moved by 20 nm puts G1 9.3 nm off the common centre, 25 nm puts it 11.7 nm off
@pytest.mark.parametrize("axis", ["x", "y"])
@pytest.mark.parametrize("shift, centred", [(0.02, True), (0.025, False)])
def test_leg_centroid_tolerance(tmp_path, axis, shift, centred):
    devices = array_legs()
    index = legs_on(devices, "G1")[0]
    devices[index] = replace(devices[index], **{axis: getattr(devices[index], axis) + shift})
    found = array_problems(tmp_path / "shifted.gds", devices)
    assert all("legs on gate G1 are centred" in problem for problem in found), found
    assert bool(found) != centred, found


def test_leg_row_missing_a_dummy_fails_at_either_end(tmp_path):
    devices = array_legs()
    dummies = [index for index, device in enumerate(devices) if device.gate == "VSS"]
    # the middle row's left dummy and the top row's right dummy
    kept = [device for index, device in enumerate(devices) if index not in (dummies[2], dummies[5])]
    found = array_problems(tmp_path / "short_rows.gds", kept)
    assert found == [
        "row at y = 3.500 um has no dummy at its left end (X at x = 2.500)",
        "row at y = 7.000 um has no dummy at its right end (X at x = 25.000)",
    ]


def test_one_sided_leg_fails(tmp_path):
    devices = array_legs()
    index = legs_on(devices, "G2")[0]
    devices[index] = replace(devices[index], left=devices[index].right, right=devices[index].left)
    found = array_problems(tmp_path / "one_sided.gds", devices)
    assert found == ["legs on gate G2 are unequal in orientation: 1 with VSS on the left, 3 with X on the left"]


# the legs join 60 um2 of gate area to VSS, the device on Y joins 56 or 64 um2
@pytest.mark.parametrize("length, leg_net", [(14.0, "X"), (16.0, "Y")])
def test_leg_net_carries_the_most_gate_area(tmp_path, length, leg_net):
    other = Mos(13.75, 15.0, left="Y", gate="GY", right="VSS", w=4.0, l=length)
    path = tmp_path / "two_nets.gds"
    write_devices(path, array_legs() + [other])
    report = check_layout(path, mode="array")
    assert report.leg_net == leg_net
    if leg_net == "X":
        assert report.passed, report.problems
    else:
        assert "legs on Y have 1 gate nets (GY), expected 4" in report.problems


def test_equal_gate_area_on_two_nets_fails(tmp_path):
    other = Mos(13.75, 15.0, left="Y", gate="GY", right="VSS", w=4.0, l=15.0)
    found = array_problems(tmp_path / "tied.gds", array_legs() + [other])
    assert found == ["no leg found: X and Y join the same gate area (60.000 um2) to VSS, so node X is ambiguous"]


@pytest.mark.parametrize(
    "rename, count",
    [({"G1": "G2"}, 3), ({"G8": "G16"}, 5)],
    ids=["three groups", "five groups"],
)
def test_leg_group_count_fails(tmp_path, rename, count):
    devices = array_legs()
    (old, new), = rename.items()
    # every G1 finger in the first case, one unit's two G8 fingers in the second
    for index in legs_on(devices, old)[:2]:
        devices[index] = replace(devices[index], gate=new)
    found = array_problems(tmp_path / "groups.gds", devices)
    assert any(f"have {count} gate nets" in problem for problem in found), found


def test_array_with_no_leg_fails(tmp_path):
    # every leg's source moved from VSS to S, the dummies kept
    devices = []
    for device in array_legs():
        if device.gate != "VSS":
            device = replace(device, left=device.left.replace("VSS", "S"), right=device.right.replace("VSS", "S"))
        devices.append(device)
    found = array_problems(tmp_path / "no_legs.gds", devices)
    assert found == ["no leg found: no NMOS finger joins a net to the ring net VSS"]


def test_array_with_an_open_ring_fails(tmp_path, kit):
    path = tmp_path / "open.gds"
    left, bottom, right, top = write_devices(path, array_legs())
    middle = (bottom + top) / 2
    edit(path, kit, "Activ", (left, middle - 0.2, left + 0.5, middle + 0.2))
    assert problems(path, mode="array") == ["no closed guard ring of p+ Activ"]


def test_missing_garbled_or_empty_input_fails_in_array_mode(tmp_path):
    with pytest.raises(CheckError, match="no layout"):
        check_layout(tmp_path / "absent.gds", mode="array")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02" + b"garbled" * 20)
    with pytest.raises(CheckError, match="cannot read"):
        check_layout(garbled, mode="array")
    canvas = Canvas()
    cell = canvas.cell("empty")
    GuardRing().enclose(canvas, cell, (0, 0, 4, 4))
    empty = tmp_path / "empty.gds"
    canvas.write(cell, empty)
    assert problems(empty, mode="array") == ["no NMOS or PMOS gate found"]


def test_unknown_mode_fails(tmp_path):
    with pytest.raises(CheckError, match="unknown check mode"):
        check_layout(tmp_path / "absent.gds", mode="arrays")


def test_array_command_exit_codes(tmp_path, capsys):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    write_devices(good, array_legs())
    write_devices(bad, array_legs()[1:])
    assert main(["--array", str(good)]) == 0
    assert main(["--array", str(bad)]) == 1
    assert main(["--array", str(tmp_path / "absent.gds")]) == 1
    output = capsys.readouterr().out
    assert "legs on X by gate area: G1 1.000, G2 2.000, G4 4.000, G8 8.000" in output
    assert "layout check FAIL bad" in output and "layout check ERROR" in output


def test_leg8_sized_4x_fails(write_cell):
    found = problems(write_cell(HalfEights().draw), mode="array")
    assert any("1.000 : 2.000 : 4.000 : 4.000, not 1 : 2 : 4 : 8" in problem for problem in found), found


def test_array_order_off_the_centre_fails(write_cell, monkeypatch):
    monkeypatch.setattr(binary_array, "LEG_ORDER", ((1, 2, 2, 4, 4), (4, 4, 8, 8, 8), (8, 8, 8, 8, 8)))
    found = problems(write_cell(BinaryArray().draw), mode="array")
    assert found and all("are centred at" in problem for problem in found), found


@pytest.mark.parametrize(
    "instance",
    [instance for instance in SIGNED_OFF + VARIANTS if not isinstance(instance, (GuardRing, CapArray, Resistor))],
    ids=lambda instance: instance.name,
)
def test_built_cells_pass(write_cell, instance):
    # a lone device, or a block whose rows are not one matched set, has only its rings judged
    ringed = (Transistor, Reference)
    mode = "array" if isinstance(instance, BinaryArray) else "ring" if isinstance(instance, ringed) else "matched"
    report = check_layout(write_cell(instance.draw), mode=mode)
    assert report.passed, report.problems
    if mode == "array":
        assert len(report.legs) == 4


# PMOS pair

def pmos_problems(path, devices, **options):
    write_pmos(path, devices, **options)
    return problems(path)


def test_drawn_pmos_pair_passes(tmp_path):
    path = tmp_path / "pair.gds"
    write_pmos(path, pair_row("DABBAD"))
    report = check_layout(path)
    assert report.passed, report.problems
    assert [(device.kind, device.body, device.role()) for device in sorted(report.devices, key=lambda device: device.x)] == [
        ("pmos", "B", "dummy"), ("pmos", "B", "D1/S"), ("pmos", "B", "D2/S"),
        ("pmos", "B", "D2/S"), ("pmos", "B", "D1/S"), ("pmos", "B", "dummy"),
    ]


def test_swapped_pmos_order_fails(tmp_path):
    found = pmos_problems(tmp_path / "swapped.gds", pair_row("DAABBD"))
    assert any("devices on D1/S are centred" in problem for problem in found), found


@pytest.mark.parametrize("shift, centred", [(0.035, True), (0.045, False)])
def test_pmos_centroid_tolerance(tmp_path, shift, centred):
    devices = pair_row("DABBAD")
    devices[4] = replace(devices[4], x=devices[4].x + shift)
    found = pmos_problems(tmp_path / "shifted.gds", devices)
    assert all("common centre" in problem for problem in found), found
    assert bool(found) != centred, found


def test_pmos_dummy_on_the_substrate_net_is_no_dummy(tmp_path):
    devices = pair_row("DABBAD")
    devices[0] = replace(devices[0], left="VSS", gate="VSS", right="VSS")
    found = pmos_problems(tmp_path / "substrate_dummy.gds", devices)
    assert "row at y = 0.000 um has no dummy at its left end (VSS/VSS at x = 0.000)" in found, found


def test_pmos_row_missing_its_right_dummy_fails(tmp_path):
    found = pmos_problems(tmp_path / "short.gds", pair_row("DABBA"))
    assert found == ["row at y = 0.000 um has no dummy at its right end (D1/S at x = 10.000)"]


def test_one_sided_pmos_pair_fails(tmp_path):
    devices = [
        replace(device, left="S", right=device.left) if device.right == "S" else device for device in pair_row("DABBAD")
    ]
    found = pmos_problems(tmp_path / "one_sided.gds", devices)
    assert found == [
        "devices on D1/S are unequal in orientation: 0 with D1 on the left, 2 with S on the left",
        "devices on D2/S are unequal in orientation: 0 with D2 on the left, 2 with S on the left",
    ]


def test_tie_ring_with_a_gap_fails(tmp_path, kit):
    path = tmp_path / "gap.gds"
    left, bottom, right, top = write_pmos(path, pair_row("DABBAD"))
    middle = (bottom + top) / 2
    edit(path, kit, "Activ", (left, middle - 0.2, left + 0.5, middle + 0.2))
    assert "no closed n+ tie ring in NWell around the PMOS" in problems(path)


def test_tie_ring_one_grid_step_too_thin_fails_and_the_minimum_passes(tmp_path, kit):
    assert pmos_problems(tmp_path / "tie_min.gds", pair_row("DABBAD"), tie_width=0.3) == []
    path = tmp_path / "tie_thin.gds"
    left, bottom, right, top = write_pmos(path, pair_row("DABBAD"), tie_width=0.3)
    for name in ("Activ", "Metal1"):
        edit(path, kit, name, (right - 0.005, bottom, right, top))
    found = problems(path)
    assert any(problem.startswith("n+ tie ring thinner than 0.30") for problem in found), found


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_tie_ring_side_without_contacts_fails(tmp_path, kit, side):
    path = tmp_path / "bare_side.gds"
    outer = write_pmos(path, pair_row("DABBAD"))
    edit(path, kit, "Cont", ring_side(outer, 0.5, side))
    found = problems(path)
    assert len(found) == 1 and found[0].startswith("n+ tie ring") and f"no contact on its {side} side" in found[0], found


def test_tie_ring_partly_bare_of_metal1_fails(tmp_path, kit):
    path = tmp_path / "bare_metal.gds"
    left, bottom, right, top = write_pmos(path, pair_row("DABBAD"))
    edit(path, kit, "Metal1", (left + 2, top - 0.5, left + 3, top))
    found = problems(path)
    assert any(problem.startswith("n+ tie ring not covered by Metal1") for problem in found), found


def test_unlabelled_tie_ring_fails(tmp_path):
    found = pmos_problems(tmp_path / "unlabelled.gds", pair_row("DABBAD"), tie_net=None)
    assert any(problem.startswith("n+ tie ring") and "no label naming its net" in problem for problem in found), found


def test_pmos_activ_outside_the_tie_ring_fails(tmp_path, kit):
    path = tmp_path / "outside.gds"
    left, bottom, right, top = write_pmos(path, pair_row("DABBAD"))
    stray = (left - 0.4, 0.0, left - 0.1, 0.3)
    edit(path, kit, "Activ", stray, remove=False)
    edit(path, kit, "pSD", stray, remove=False)
    found = problems(path)
    assert f"PMOS Activ at ({left - 0.4:.3f}, 0.000) is outside every closed n+ tie ring" in found, found


def test_pmos_without_its_nwell_fails(tmp_path, kit):
    path = tmp_path / "no_well.gds"
    write_pmos(path, pair_row("DABBAD"))
    edit(path, kit, "NWell", bounds(path, kit, "NWell"))
    found = problems(path)
    assert "gate over p+ Activ outside NWell at (-0.500, -1.000)" in found, found


# isolated NMOS

def write_isolated(tmp_path, change):
    """The smallest isolated device, with change applied to its flattened NWell and nBuLay regions."""
    canvas = Canvas()
    cell = Transistor(w=0.3, l=0.45, fingers=1, isolated=True, iso_tie=0.3).draw(canvas)
    canvas.flatten(cell)
    nwell, floor = canvas.index("NWell"), canvas.index("nBuLay")
    wells, floors = change(db.Region(cell.shapes(nwell)).merged(), db.Region(cell.shapes(floor)).merged())
    for index, region in ((nwell, wells), (floor, floors)):
        cell.shapes(index).clear()
        cell.shapes(index).insert(region)
    path = tmp_path / "isolated.gds"
    canvas.write(cell, path)
    return path


def opened(wells, floors):
    box = wells.bbox()
    gap = db.Region(db.Box(box.left, box.center().y - 1000, box.left + 3000, box.center().y + 1000))
    return wells - gap, floors


def floor_cut(wells, floors):
    box = floors.bbox()
    return wells, floors - db.Region(db.Box(box.center().x, box.bottom, box.right, box.top))


def test_isolated_device_passes(tmp_path):
    report = check_layout(write_isolated(tmp_path, lambda wells, floors: (wells, floors)), mode="ring")
    assert report.passed, report.problems


def test_open_isolation_ring_fails(tmp_path):
    # the kit's deck and Magic both pass such a ring when its tie is cut back cleanly
    found = problems(write_isolated(tmp_path, opened), mode="ring")
    assert any("lies in no closed NWell ring, so its p-well is not isolated" in problem for problem in found), found


def test_isolation_without_a_full_floor_fails(tmp_path):
    found = problems(write_isolated(tmp_path, floor_cut), mode="ring")
    assert any("is not floored by nBuLay all over" in problem for problem in found), found


def write_isolated_pair(tmp_path, change=None, side="right"):
    """Two of the smallest isolated devices side by side, with change applied to the NWell and nBuLay of one.

    Returns the layout and the x centre of the changed device's gate.
    """
    canvas = Canvas()
    device = Transistor(w=0.3, l=0.45, fingers=1, isolated=True, iso_tie=0.3).draw(canvas)
    pair = canvas.cell("isolated_pair")
    box = device.dbbox()
    pitch = box.width() + 1.0
    for x in (0.0, pitch):
        canvas.place(pair, device, x, 0.0)
    canvas.flatten(pair)

    middle = (box.right + box.left + pitch) / 2
    bounds = pair.dbbox()
    half = db.Region((db.DBox(middle, bounds.bottom, bounds.right, bounds.top) if side == "right"
                      else db.DBox(bounds.left, bounds.bottom, middle, bounds.top)).to_itype(canvas.layout.dbu))
    gates = db.Region(pair.shapes(canvas.index("GatPoly"))) & db.Region(pair.shapes(canvas.index("Activ")))
    centres = sorted(polygon.bbox().to_dtype(canvas.layout.dbu).center().x for polygon in gates.merged().each())
    assert len(centres) == 2
    if change is not None:
        nwell, floor = canvas.index("NWell"), canvas.index("nBuLay")
        wells, floors = db.Region(pair.shapes(nwell)).merged(), db.Region(pair.shapes(floor)).merged()
        changed = change(wells & half, floors & half)
        for index, region, new in ((nwell, wells, changed[0]), (floor, floors, changed[1])):
            pair.shapes(index).clear()
            pair.shapes(index).insert((region - half) + new)
    path = tmp_path / "isolated_pair.gds"
    canvas.write(pair, path)
    return path, centres[side == "right"]


def test_isolated_pair_passes(tmp_path):
    path, _ = write_isolated_pair(tmp_path)
    report = check_layout(path, mode="ring")
    assert report.passed, report.problems
    assert len(report.devices) == 2


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("change, message", [
    (opened, "lies in no closed NWell ring, so its p-well is not isolated"),
    (floor_cut, "is not floored by nBuLay all over"),
], ids=["ring_cut", "floor_cut"])
def test_isolated_pair_with_one_device_open_fails(tmp_path, side, change, message):
    # each device must be judged, so a cut beside the other device fails as well
    path, x = write_isolated_pair(tmp_path, change, side)
    found = problems(path, mode="ring")
    assert len(found) == 1 and message in found[0] and f"NMOS gate at ({x:.3f}, " in found[0], found


@pytest.mark.parametrize("via3, passed", [(True, True), (False, False)])
def test_ring_named_through_a_metal4_label(write_cell, via3, passed):
    # blocks label their nets on Metal3 and Metal4 tracks above the cells, so the tracer joins Metal1 to Metal4;
    # without the Via3 cut the ring reaches no label
    def draw(canvas):
        cell = GuardRing().draw(canvas)
        pins = take_pins(canvas, cell)
        for net in ("D", "G"):
            centre = pins[net].box.center()
            canvas.label(cell, pins[net].layer, net, centre.x, centre.y)
        ring = pins["VSS"].box
        x, y = ring.center().x, ring.center().y
        stack_up(canvas, cell, "Metal1", x, y)
        if not via3:
            cell.shapes(canvas.index("Via3")).clear()
        canvas.box(cell, "Metal4", x - STUB / 2, y - STUB / 2, x + STUB / 2, y + STUB / 2 + 2 * CUT)
        canvas.label(cell, "Metal4", "VSS", x, y + 2 * CUT)
        return cell

    report = check_layout(write_cell(draw), mode="ring")
    assert report.passed is passed, report.problems
    if not passed:
        assert any("has no label naming its net" in problem for problem in report.problems)
