from dataclasses import replace

import klayout.db as db
import pytest
from drawn import bounds, edit, mirror_row, ring_side, write_devices

from bazaarcells.checks.layout import CheckError, check_layout, main, outside_every_ring
from bazaarcells.layout import Canvas
from bazaarcells.primitives import GuardRing, Mirror


class Reordered(Mirror):
    def __init__(self, order, **sizes):
        super().__init__(**sizes)
        object.__setattr__(self, "_order", order)

    def order(self):
        return list(self._order)


class OneSided(Mirror):
    def source_left(self, index):
        return self.order()[index] == "A"


def problems(path, matched=True):
    return check_layout(path, matched=matched).problems


def test_signed_off_mirror_passes(write_cell):
    report = check_layout(write_cell(Mirror().draw))
    assert report.passed, report.problems
    assert [device.role(report.ring_net) for device in sorted(report.devices, key=lambda device: device.x)] == [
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
    assert problems(write_cell(GuardRing(width=0.30).draw, "ring_min"), matched=False) == []

    # the ring refuses to draw below 0.30 um, so its right side is thinned afterwards
    path = write_cell(GuardRing(width=0.30).draw, "ring_thin")
    left, bottom, right, top = bounds(path, kit)
    for name in ("Activ", "Metal1"):
        edit(path, kit, name, (right - 0.005, bottom, right, top))
    found = problems(path, matched=False)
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
    assert any(message in problem for problem in problems(path, matched=False))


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
    found = problems(path, matched=False)
    assert any("carries no contacts" in problem for problem in found)


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_side_without_contacts_fails(write_cell, kit, side):
    path = write_cell(GuardRing().draw)
    edit(path, kit, "Cont", ring_side(bounds(path, kit), GuardRing().width, side))
    found = [problem for problem in problems(path, matched=False) if "no contact on its" in problem]
    assert len(found) == 1 and f"no contact on its {side} side" in found[0], found


def test_ring_partly_bare_of_metal1_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    left, bottom, right, top = bounds(path, kit)
    middle = (left + right) / 2
    edit(path, kit, "Metal1", (middle - 0.5, top - 0.5, middle + 0.5, top))
    found = problems(path, matched=False)
    assert any("not covered by Metal1" in problem for problem in found)


def test_ring_in_nwell_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    left, bottom, right, top = bounds(path, kit)
    edit(path, kit, "NWell", (left - 1, bottom - 1, right + 1, top + 1), remove=False)
    found = problems(path, matched=False)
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
    assert any("no NMOS gate found" in problem for problem in problems(path, matched=False))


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
