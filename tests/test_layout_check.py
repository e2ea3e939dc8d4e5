import klayout.db as db
import pytest

from bazaarcells.checks.layout import CheckError, check_layout, main
from bazaarcells.primitives import GuardRing, Mirror


class Reordered(Mirror):
    def __init__(self, order, **sizes):
        super().__init__(**sizes)
        object.__setattr__(self, "_order", order)

    def order(self):
        return list(self._order)


class UncheckedRing(GuardRing):
    def check(self, kit):
        pass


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


def test_ring_one_grid_step_too_thin_fails_and_the_minimum_passes(write_cell):
    def sample(width):
        return UncheckedRing(width=width).draw

    assert problems(write_cell(sample(0.30), "ring_min"), matched=False) == []
    found = problems(write_cell(sample(0.295), "ring_thin"), matched=False)
    assert any("thinner than 0.30" in problem for problem in found)


def test_device_outside_the_ring_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(db.DBox(20, 0, 22, 2))
    top.shapes(layout.layer(*kit.layer("GatPoly"))).insert(db.DBox(20.8, -0.2, 21.3, 2.2))
    layout.write(str(path))
    found = problems(path, matched=False)
    assert any("outside every closed guard ring" in problem for problem in found)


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


def test_gate_with_no_diffusion_beside_it_fails(write_cell, kit):
    path = write_cell(GuardRing().draw)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.shapes(layout.layer(*kit.layer("Activ"))).insert(db.DBox(20.2, 0.0, 21.0, 2.0))
    top.shapes(layout.layer(*kit.layer("GatPoly"))).insert(db.DBox(20.1, -0.2, 21.1, 2.2))
    layout.write(str(path))
    found = problems(path, matched=False)
    assert any("no net could be traced" in problem for problem in found)
