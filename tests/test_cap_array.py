import klayout.db as db
import pytest

from bazaarcells import sizing, spice
from bazaarcells.build import RAMP
from bazaarcells.fit import locked_corners
from bazaarcells.layout import RuleError
from bazaarcells.primitives import CapArray
from bazaarcells.primitives.cap_array import gap_limit, side_limits


def test_netlist_has_one_line_per_unit_and_shorted_dummies():
    array = CapArray()
    lines = array.netlist().splitlines()
    assert lines[0] == ".subckt cap_array C1 C2 C4 C8 B"
    units = [line.split() for line in lines[1:-1]]
    assert len(units) == 3 * 17
    assert all(unit[3] == "cap_cmim" and unit[4:] == ["w=10u", "l=10u"] for unit in units)
    assert not any("m=" in line for line in lines)
    dummies = [unit for unit in units if unit[0].startswith("xd_")]
    assert len(dummies) == 3 * 17 - 15
    assert all(unit[1:3] == ["B", "B"] for unit in dummies)
    plates = [unit[1] for unit in units if unit[0].startswith("xc_")]
    assert sorted(plates) == sorted(["C1"] + ["C2"] * 2 + ["C4"] * 4 + ["C8"] * 8)


def test_row_is_mirror_symmetric_with_the_odd_group_in_the_middle():
    row = [index for _, index in sorted(CapArray().core().items())]
    assert row == [3, 3, 3, 3, 2, 2, 1, 0, 1, 2, 2, 3, 3, 3, 3]
    row = [index for _, index in sorted(CapArray(groups=(2, 3, 6)).core().items())]
    assert row == row[::-1] and row[len(row) // 2] == 1


def test_ramp_is_the_sizing_codes_count():
    design = sizing.ramp()
    assert design.units == 27 and sum(RAMP.groups) == design.units
    assert RAMP.side == design.unit_side
    assert RAMP.shape() == (3, 9)


def test_limits_come_from_the_kit(kit):
    assert side_limits(kit) == (2.4, 72.975)
    assert gap_limit(kit) == pytest.approx(1.76)


@pytest.mark.parametrize("side", [2.4, 2.405, 7.005, 10, 20, 72.975])
def test_pcell_plate_meets_the_rules_at_legal_sides(canvas, kit, side):
    unit = canvas.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    plate = unit.dbbox_per_layer(canvas.index("TopMetal1"))
    assert plate.width() >= kit.rule("TM1_a") - 1e-9
    # the gap limit takes this overhang at most
    assert plate.right - side <= kit.rule("TV1_d") - kit.rule("Mim_d") + 1e-9
    assert -plate.left <= kit.rule("TV1_d") - kit.rule("Mim_d") + 1e-9


def test_pcell_plate_is_too_narrow_under_the_least_side(canvas, kit):
    unit = canvas.pcell("cmim", w="2.395u", l="2.395u")
    assert unit.dbbox_per_layer(canvas.index("TopMetal1")).width() < kit.rule("TM1_a")


@pytest.mark.parametrize(
    "parameters, message",
    [
        (dict(side=2.395), "side 2.395 um is outside 2.4 to 72.975"),
        (dict(side=72.98), "side 72.98 um is outside"),
        (dict(side=1.14), "side 1.14 um is outside"),
        (dict(side=10.002), "grid"),
        (dict(gap=1.755), "gap 1.755 um is outside 1.76"),
        (dict(gap=10.005), "gap 10.005 um is outside"),
        (dict(gap=2.003), "grid"),
        (dict(groups=()), "tuple of 1 to 8"),
        (dict(groups=[1, 2]), "tuple of 1 to 8"),
        (dict(groups=(1, 2, 2, 2, 2, 2, 2, 2, 2)), "tuple of 1 to 8"),
        (dict(groups=(0, 2)), "at least 1"),
        (dict(groups=(-2,)), "at least 1"),
        (dict(groups=(1.5, 2)), "whole unit counts"),
        (dict(groups=("4", 2)), "whole unit counts"),
        (dict(groups=(True, 2)), "whole unit counts"),
        (dict(groups=(1, 3)), "2 odd counts"),
        (dict(groups=(16, 16, 2)), "34 units, more than the 32"),
        (dict(groups=(257,)), "257 units is more than 256"),
        (dict(tops=("A", "B")), "must name each of the 4 groups"),
        (dict(tops=("A", "B", "C", "1D")), "net name '1D'"),
        (dict(tops=("A", "B", "C", "A")), "ports repeat"),
        (dict(bottom="C8"), "ports repeat"),
        (dict(bottom="B-"), "net name 'B-'"),
        (dict(name="cap array"), "name 'cap array'"),
        (dict(side=54.01, gap=6.305, groups=(100,)), "holds 420059.5 um2 of MIM, more than the 174800 um2 of MIM.gR"),
        (dict(side=34.845, groups=(100,)), "144 units of 34.845 um .dummies included. holds 174841.1 um2 of MIM.* MIM.gR"),
    ],
)
def test_refused_parameters(kit, parameters, message):
    with pytest.raises(RuleError, match=message):
        CapArray(**parameters).check(kit)


def test_limits_themselves_pass(kit):
    CapArray(side=2.4, gap=1.76, groups=(1, 2)).check(kit)
    CapArray(side=72.975, gap=10.0, groups=(1, 2)).check(kit)
    CapArray(groups=(256,)).check(kit)
    CapArray(groups=(16, 16)).check(kit)


def test_mim_area_just_under_the_limit_passes(kit):
    array = CapArray(side=34.84, groups=(100,))
    assert array.mim_area() == pytest.approx(144 * 34.84 ** 2)
    assert kit.rule("Mim_gR") - 10 < array.mim_area() < kit.rule("Mim_gR")
    array.check(kit)


def test_refused_parameters_draw_nothing(canvas):
    with pytest.raises(RuleError):
        CapArray(side=2.395).draw(canvas)
    assert canvas.layout.cells() == 0


def test_ports_are_labelled_in_the_top_cell(kit, write_cell):
    path = write_cell(CapArray(side=4.0, groups=(1, 2), name="small").draw)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]

    def texts(layer):
        return {shape.text.string for shape in top.each_shape(layout.layer(*kit.layer(layer, "text")))}

    assert texts("TopMetal1") == {"C1", "C2"}
    assert texts("Metal5") == {"B"}


def schematic_bench(array, corner):
    names = array.ports()
    lines = [f"cap array by hand: {array.name}", ".include corner.inc", array.netlist()]
    for index, name in enumerate(names[:-1]):
        nodes = ["0"] * len(names)
        nodes[index] = f"d{index}"
        lines += [f"v{index} d{index} 0 dc 0 ac 1", f"x{index} {' '.join(nodes)} {array.name}"]
    lines += [".control", "ac lin 1 100k 100k"]
    for index in range(len(names) - 1):
        lines += [f"let c{index}_ff = abs(imag(i(v{index}))) / (2 * pi * 100k) * 1e15", f"print c{index}_ff"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
@pytest.mark.parametrize("array", [CapArray(), RAMP], ids=lambda array: array.name)
def test_group_capacitance_matches_the_hand_calculation(tmp_path, corner, array):
    figures = spice.figures(spice.run(schematic_bench(array, corner), tmp_path, corner))
    unit = sizing.cmim_unit(array.side, corner.cap) * 1e15
    for index, count in enumerate(array.groups):
        assert figures[f"c{index}_ff"] == pytest.approx(count * unit, rel=0.02)
