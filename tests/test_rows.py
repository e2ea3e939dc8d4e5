import dataclasses

import klayout.db as db
import pytest

from bazaarcells.layout import RuleError
from bazaarcells.primitives import GuardRing
from bazaarcells.primitives.rows import OUTLINE, TAP, TAP_SPACE, TGO_MARGIN, TRUNK, Block, Device, Row, Track

from drawn import farthest_n_plus

SWITCH = Device("m1", "D", "G", "S", 2.0, 0.5)


def nmos_row(*devices, name="r", **options):
    return Row(name, "nmos", "VSS", devices or (SWITCH,), **options)


def pmos_row(*devices, name="p", **options):
    return Row(name, "pmos", "VDDH", devices or (dataclasses.replace(SWITCH, name="p1"),), **options)


# row checks

@pytest.mark.parametrize(
    "row, message",
    [
        (Row("r", "nokit", "VSS", (SWITCH,)), "'nokit'"),
        (Row("r", "nmos", "VSS", ()), "holds no device"),
        (nmos_row(gap=0.205), "Act.b"),
        (nmos_row(gap=0.213), "grid"),
        (nmos_row(widths=(("D", 0.605),)), "track D is 0.605"),
        (nmos_row(widths=(("D", 0.612),)), "grid"),
        (nmos_row(dataclasses.replace(SWITCH, w=0.29)), "w = 0.29"),
        (nmos_row(dataclasses.replace(SWITCH, w=10.01)), "w = 10.01"),
        (nmos_row(dataclasses.replace(SWITCH, w=2.005)), "10 nm"),
        (nmos_row(dataclasses.replace(SWITCH, l=0.445)), "l = 0.445"),
        (nmos_row(dataclasses.replace(SWITCH, l=10.01)), "l = 10.01"),
        (nmos_row(dataclasses.replace(SWITCH, l=0.453)), "grid"),
        (pmos_row(dataclasses.replace(SWITCH, name="p1", l=0.395)), "l = 0.395"),
        (nmos_row(dataclasses.replace(SWITCH, fingers=0)), "fingers must be a whole number"),
        (nmos_row(dataclasses.replace(SWITCH, fingers=1.5)), "fingers must be a whole number"),
        (nmos_row(dummy_fingers=0), "dummy_fingers must be a whole number"),
        (nmos_row(gate_levels=-1), "gate_levels must be a whole number"),
        (nmos_row(well_tap=True), "well_tap .* only for a pmos row, got True"),
        (pmos_row(well_tap=1), "well_tap .* got 1"),
    ],
)
def test_row_just_past_its_limits_fails(kit, row, message):
    with pytest.raises(RuleError, match=message):
        row.check(kit)


def test_row_limits_themselves_pass(kit):
    nmos_row(dataclasses.replace(SWITCH, w=0.3, l=0.45), gap=0.21, widths=(("D", 0.61),)).check(kit)
    nmos_row(dataclasses.replace(SWITCH, w=10.0, l=10.0)).check(kit)
    pmos_row(dataclasses.replace(SWITCH, name="p1", w=0.3, l=0.4)).check(kit)


@pytest.mark.parametrize(
    "row, limit",
    [
        (nmos_row(gap=5.005), nmos_row(gap=5.0)),
        (nmos_row(widths=(("D", 5.005),)), nmos_row(widths=(("D", 5.0),))),
        (nmos_row(dummy_fingers=9), nmos_row(dummy_fingers=8)),
        (nmos_row(dataclasses.replace(SWITCH, fingers=65)), nmos_row(dataclasses.replace(SWITCH, fingers=64))),
        (nmos_row(gate_levels=17), nmos_row(gate_levels=16)),
    ],
    ids=["gap", "track width", "dummy fingers", "device fingers", "gate levels"],
)
def test_row_upper_limits(kit, row, limit):
    limit.check(kit)
    with pytest.raises(RuleError):
        row.check(kit)


@pytest.mark.parametrize(
    "row",
    [
        nmos_row(widths=(("NOKIT", 1.0),)),
        nmos_row(widths=(("G", 1.0),)),
        nmos_row(dataclasses.replace(SWITCH, fingers=True)),
        nmos_row(SWITCH, SWITCH),
    ],
    ids=["width of an absent net", "width of a gate net", "boolean fingers", "repeated name"],
)
def test_row_refuses_a_meaningless_value(kit, row):
    try:
        row.check(kit)
    except RuleError:
        return
    raise AssertionError("accepted")


# row geometry

@pytest.mark.parametrize("widths", [(2.0, 5.0), (5.0, 2.0)])
def test_row_height_is_the_tallest_device(widths):
    devices = [dataclasses.replace(SWITCH, name=f"m{index}", w=w) for index, w in enumerate(widths)]
    assert nmos_row(*devices).height() == 5.0


def test_row_top_is_the_higher_of_device_and_tracks():
    tall = nmos_row(dataclasses.replace(SWITCH, w=10.0))
    assert tall.band()[1] == pytest.approx(10.0 + OUTLINE["nmos"][1])
    short = nmos_row(dataclasses.replace(SWITCH, w=0.3))
    assert short.band()[1] == pytest.approx(max(top for _, top in short.source_tracks().values()))


@pytest.mark.parametrize("gates", [("G1", "G2"), ("G2", "G1")])
def test_tap_lies_below_the_lowest_gate_track(gates):
    devices = [dataclasses.replace(SWITCH, name=gate, gate=gate) for gate in gates]
    row = nmos_row(*devices)
    lowest = min(bottom for bottom, _ in row.gate_tracks().values())
    assert row.tap() == pytest.approx((lowest - TAP_SPACE - TAP, lowest - TAP_SPACE))


def test_tapped_pmos_row_reaches_below_its_tap():
    row = pmos_row(well_tap=True)
    assert row.tap() == pmos_row().tap()
    assert row.band() == pytest.approx((row.tap()[0] - TGO_MARGIN, pmos_row().band()[1]))
    assert row.band()[0] < pmos_row().band()[0]


def test_flipped_device_starts_with_its_drain():
    device = dataclasses.replace(SWITCH, fingers=3)
    assert device.strips() == ["S", "D", "S", "D"]
    assert dataclasses.replace(device, flip=True).strips() == ["D", "S", "D", "S"]


# block checks

@pytest.mark.parametrize(
    "block, message",
    [
        (Block("b", ("D",), nmos=()), "holds no row"),
        (Block("b", ("D",), nmos=(nmos_row(name="r"), nmos_row(name="r"))),
         "repeat: m1, r_dl, r_dr"),
        (Block("b", ("NOKIT",), nmos=(nmos_row(),)), "ports NOKIT reach no device"),
        (Block("b", ("D",), nmos=(pmos_row(),)), "row p inside the p\\+ ring"),
        (Block("b", ("D",), nmos=(Row("r", "nmos", "VDDH", (SWITCH,)),)), "row r inside the p\\+ ring"),
        (Block("b", ("D",), nmos=(), pmos=(nmos_row(),)), "row r inside the NWell"),
        (Block("b", ("D",), nmos=(), pmos=(Row("p", "pmos", "VSS", (SWITCH,)),)), "row p inside the NWell"),
        (Block("b", ("D",), nmos=(nmos_row(),), trunks=(("D", 0.605),)), "trunk D is 0.605"),
        (Block("b", ("D",), nmos=(nmos_row(),), trunks=(("D", 0.613),)), "grid"),
        (Block("b", ("D",), nmos=(), pmos=(pmos_row(),), ring=GuardRing(clearance=0.615)), "NW.f1"),
        (Block("b", ("D",), nmos=(nmos_row(),), ring=GuardRing(width=0.295)), "width 0.295"),
        (Block("b", ("D",), nmos=(nmos_row(),), ring=GuardRing(clearance=0.395)),
         "clearance 0.395 um is outside 0.4 to 5 um"),
        (Block("b", ("D",), nmos=(nmos_row(gap=0.205),)), "Act.b"),
    ],
)
def test_block_just_past_its_limits_fails(kit, block, message):
    with pytest.raises(RuleError, match=message):
        block.check(kit)


def test_block_limits_themselves_pass(kit):
    Block("b", ("D",), nmos=(nmos_row(),), trunks=(("D", TRUNK),), ring=GuardRing(clearance=0.4)).check(kit)
    Block("b", ("D",), nmos=(), pmos=(pmos_row(),), ring=GuardRing(clearance=0.62)).check(kit)


def test_block_with_an_empty_row_fails_as_a_rule(kit):
    with pytest.raises(RuleError, match="holds no device"):
        Block("b", ("VSS",), nmos=(Row("r", "nmos", "VSS", ()),)).check(kit)


@pytest.mark.parametrize(
    "block",
    [
        Block("b", ("D", "D"), nmos=(nmos_row(),)),
        Block("b", ("D",), nmos=(nmos_row(),), trunks=(("NOKIT", 1.0),)),
        Block("b", ("D",), nmos=(nmos_row(),), trunks=(("D", 5.005),)),
    ],
    ids=["repeated port", "trunk of an absent net", "trunk just past its widest"],
)
def test_block_refuses_a_meaningless_value(kit, block):
    with pytest.raises(RuleError):
        block.check(kit)


def test_widest_trunk_passes(kit):
    Block("b", ("D",), nmos=(nmos_row(),), trunks=(("D", 5.0),)).check(kit)


def test_block_netlist_lists_the_rows_in_order():
    block = Block("b", ("D", "VDDH"), nmos=(nmos_row(),), pmos=(pmos_row(),))
    names = [line.split()[0] for line in block.netlist().splitlines()]
    assert names == [".subckt", "xr_dl", "xm1", "xr_dr", "xp_dl", "xp1", "xp_dr", ".ends"]


# latch-up in the NWell

LONG = Device("m", "D", "G", "S", 10.0, 10.0, 8)


def long_rows(count, w=10.0, well_tap=False):
    return tuple(Row(f"p{index}", "pmos", "VDDH", (dataclasses.replace(LONG, name=f"m{index}", w=w),), well_tap=well_tap)
                 for index in range(count))


def test_long_untapped_rows_fail_latch_up(canvas):
    with pytest.raises(RuleError, match=r"n\+ tie, more than 20 um \(LU\.a\)"):
        Block("b", ("D",), nmos=(), pmos=long_rows(5)).draw(canvas)


def test_the_same_rows_with_well_taps_draw(canvas):
    rows = long_rows(5, well_tap=True)
    cell = Block("b", ("D",), nmos=(), pmos=rows).draw(canvas)
    strips = [shape.dbbox() for shape in cell.shapes(canvas.index("Activ")).each()
              if shape.dbbox().width() == pytest.approx(rows[0].length()) and shape.dbbox().height() == pytest.approx(TAP)]
    assert len(strips) == len(rows)


def well_row(name, w, l=10.0, fingers=8, **options):
    return Row(name, "pmos", "VDDH", (Device(f"{name}_m", "D", "G", "S", w, l, fingers),), **options)


def wide_tracks(name, w, last):
    """A long PMOS row whose wide tracks put its p+ far below the top of its band."""
    devices = (Device(f"{name}_a", "D1", "G1", "S1", w, 10.0, 4), Device(f"{name}_b", "D2", "G2", "S2", w, 10.0, 4))
    return Row(name, "pmos", "VDDH", devices, widths=(("S1", 5.0), ("D1", 5.0), ("S2", 5.0), ("D2", last)), gate_levels=4)


def short_rows(names, **options):
    return tuple(well_row(name, 10.0, l=1.0, fingers=10, **options) for name in names)


def unchecked(canvas, block, monkeypatch, check="check_latch_up"):
    """The block drawn with one of its latch-up checks held back, and the arguments the check was given."""
    given = []
    with monkeypatch.context() as patch:
        patch.setattr(Block, check, lambda self, *arguments: given.append(arguments))
        cell = block.draw(canvas)
    return cell, given[0]


def farthest_p_plus(canvas, cell):
    """How far the farthest p+ Activ in the NWell lies from an n+ tie, to 1 nm, measured on the
    drawn layout as the kit's deck measures LU.a, with the ties grown by square corners."""
    def layer(name):
        return db.Region(cell.begin_shapes_rec(canvas.index(name)))

    well = layer("NWell")
    active = layer("Activ") & well
    p_plus = active & layer("pSD")
    ties = (active - layer("pSD")).interacting(layer("Cont"))
    assert not p_plus.is_empty() and not ties.is_empty()
    low, high = 0, 100000
    while high - low > 1:
        middle = (low + high) // 2
        if (p_plus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * canvas.layout.dbu


# each case is drawn twice, its p+ just inside LU.a and just past it, and the row
# named is the one refused
LATCH_UP_CASES = {
    "equal rows, the middle of the middle row": (
        lambda w: tuple(well_row(f"p{index}", w) for index in range(5)), (5.09, 5.11), "p2"),
    "equal short rows, the ring's sides": (
        lambda gap: tuple(well_row(f"p{index}", 10.0, l=2.0, fingers=13, gap=gap) for index in range(5)), (0.47, 0.49), "p1"),
    "one long row under short ones, the ring's left side": (
        lambda gap: (well_row("p0", 10.0), *short_rows(("p1", "p2", "p3", "p4"), gap=gap)), (0.65, 0.67), "p1"),
    "a long row in the middle": (
        lambda w: (*short_rows(("p0",)), well_row("p1", w), *short_rows(("p2",), gate_levels=3)), (9.2, 9.3), "p1"),
    "a long row past the ends of short tapped rows": (
        lambda gap: (*short_rows(("p0", "p1"), well_tap=True), well_row("p2", 10.0, l=1.0, fingers=38, gap=gap),
                     *short_rows(("p3", "p4"), well_tap=True)), (0.48, 0.5), "p2"),
    "a tapped row's strip below": (
        lambda w: (well_row("p0", 10.0, well_tap=True), well_row("p1", 10.0), well_row("p2", w, gate_levels=3)),
        (9.4, 9.5), "p1"),
    "a short row then a tall one, the bottom tie alone": (
        lambda w: (well_row("p0", w, gate_levels=16), well_row("p1", 10.0, gate_levels=16)), (4.18, 4.2), "p0"),
    "a tall row then a short one, the top tie alone": (
        lambda last: (well_row("p0", 10.0, gate_levels=6), wide_tracks("p1", 2.0, last)), (2.38, 2.4), "p1"),
}


@pytest.mark.parametrize("fits", [True, False], ids=["inside", "past"])
@pytest.mark.parametrize("case", LATCH_UP_CASES)
def test_latch_up_check_follows_the_drawn_layout(kit, canvas, monkeypatch, case, fits):
    rows, values, refused = LATCH_UP_CASES[case]
    block = Block("b", ("D",), nmos=(), pmos=rows(values[0] if fits else values[1]))
    cell, arguments = unchecked(canvas, block, monkeypatch)
    distance, limit = farthest_p_plus(canvas, cell), kit.rule("LU_a")
    assert limit - 0.05 < distance <= limit if fits else limit < distance < limit + 0.05
    if fits:
        block.check_latch_up(*arguments)
    else:
        with pytest.raises(RuleError, match=rf"row {refused} lies .* more than 20 um \(LU\.a\)"):
            block.check_latch_up(*arguments)



# latch-up in the substrate

def tall_row(name, w, fingers, l=2.0, levels=10):
    """An NMOS row whose device top lies w + 1.05 + 0.91 x levels um above the top of its tap
    strip: 0.55 um from the device bottom down to the gate pad, 0.4 um to the first track,
    0.91 um for each track but the last one's 0.3 um of space, and 0.4 um to the strip."""
    return Row(name, "nmos", "VSS", (Device(f"{name}_m", "D", "G", "S", w, l, fingers),), gate_levels=levels)


def under_a_well(*nmos):
    """The rows under one short PMOS row, whose tall NWell keeps the ring's top side far above them."""
    return Block("b", ("D",), nmos=nmos, pmos=(pmos_row(Device("p1", "D", "G", "S", 10.0, 0.5), gate_levels=16),))


def strips_over(canvas, cell, row):
    """The p+ tap strips drawn as long as the row."""
    return [shape.dbbox() for shape in cell.shapes(canvas.index("Activ")).each()
            if shape.dbbox().width() == pytest.approx(row.length()) and shape.dbbox().height() == pytest.approx(TAP)]


@pytest.mark.parametrize("w, strips", [(9.85, 1), (9.86, 2)], ids=["inside", "past"])
def test_top_row_gets_a_strip_above_once_its_n_plus_reaches_past_lu_b(kit, canvas, w, strips):
    # 64 fingers of 2 um put the middle of the row 76 um from the ring's sides
    row = tall_row("n0", w, 64)
    assert row.reach() == pytest.approx(w + 1.05 + 0.91 * 10)
    cell = under_a_well(row).draw(canvas)
    canvas.flatten(cell)
    assert len(strips_over(canvas, cell, row)) == strips
    distance = farthest_n_plus(canvas, cell)
    if strips == 1:
        # by hand: 9.85 + 1.05 + 9.1 = 20.00 um, straight down to the strip
        assert distance == pytest.approx(20.0, abs=0.003)
    else:
        assert distance < kit.rule("LU_b") - 5


# each case is drawn twice, its n+ just inside LU.b and just past it: a long row
# under a shorter one, whose strip leaves the long row's far part with its own
# strip alone. With two such rows of unequal height in either order, both past
# LU.b in the second drawing (20.01 and 20.03 um), the row named is the one that
# reaches farther.
SUBSTRATE_CASES = {
    "a long row under a short one": (
        lambda w: (tall_row("n0", w, 64), tall_row("n1", 2.0, 4)), (9.85, 9.87), "n0"),
    "the lower row the taller": (
        lambda w: (tall_row("n0", w + 0.02, 64), tall_row("n1", w, 32), tall_row("n2", 2.0, 4)), (9.83, 9.86), "n0"),
    "the upper row the taller": (
        lambda w: (tall_row("n0", w, 64), tall_row("n1", w + 0.02, 32), tall_row("n2", 2.0, 4)), (9.83, 9.86), "n1"),
}


@pytest.mark.parametrize("fits", [True, False], ids=["inside", "past"])
@pytest.mark.parametrize("case", SUBSTRATE_CASES)
def test_substrate_tie_check_follows_the_drawn_layout(kit, canvas, monkeypatch, case, fits):
    rows, values, refused = SUBSTRATE_CASES[case]
    block = under_a_well(*rows(values[0] if fits else values[1]))
    cell, arguments = unchecked(canvas, block, monkeypatch, "check_substrate_ties")
    distance, limit = farthest_n_plus(canvas, cell), kit.rule("LU_b")
    assert limit - 0.05 < distance <= limit if fits else limit < distance < limit + 0.05
    if fits:
        block.check_substrate_ties(*arguments)
    else:
        with pytest.raises(RuleError, match=rf"row {refused} lies {distance:.2f} um .* more than 20 um \(LU\.b\)"):
            block.check_substrate_ties(*arguments)


def test_substrate_tie_check_refuses_a_block_drawn_past_lu_b(canvas):
    with pytest.raises(RuleError, match=r"row n0 lies 20.02 um from the nearest substrate tie, more than 20 um \(LU\.b\)"):
        under_a_well(tall_row("n0", 9.87, 64), tall_row("n1", 2.0, 4)).draw(canvas)


def test_substrate_tie_check_refuses_missing_ties_and_positions(kit, canvas, monkeypatch):
    block = under_a_well(tall_row("n0", 2.0, 4))
    _, (given_kit, ties, positions) = unchecked(canvas, block, monkeypatch, "check_substrate_ties")
    block.check_substrate_ties(given_kit, ties, positions)
    with pytest.raises(RuleError, match="no substrate tie"):
        block.check_substrate_ties(given_kit, [], positions)
    with pytest.raises(RuleError, match="0 row positions for 1 NMOS rows"):
        block.check_substrate_ties(given_kit, ties, [])


# trunk routing

def trunks(canvas, block, tracks):
    cell = canvas.cell("route")
    block.route(canvas, cell, tracks, (0.0, 0.0, 20.0, 20.0))
    boxes = db.Region(cell.shapes(canvas.index("Metal3"))).each()
    return sorted((box.bbox().to_dtype(canvas.layout.dbu).left, box.bbox().to_dtype(canvas.layout.dbu).right)
                  for box in boxes)


@pytest.mark.parametrize("centres", [(1.0, 5.0, 9.0), (9.0, 1.0, 5.0)])
def test_trunk_sits_on_the_median_track_centre(canvas, centres):
    tracks = [Track("A", index * 2.0, index * 2.0 + 0.61, centre - 0.5, centre + 0.5) for index, centre in enumerate(centres)]
    left, right = trunks(canvas, Block("b", ("A",), nmos=()), tracks)[0]
    assert (left + right) / 2 == pytest.approx(5.0, abs=0.005)


@pytest.mark.parametrize("nets", [("A", "B"), ("B", "A")])
def test_crowded_trunks_keep_their_space_in_either_order(canvas, nets):
    centres = {"A": 5.0, "B": 5.2}
    tracks = [Track(net, 0.0, 0.61, centres[net] - 0.5, centres[net] + 0.5) for net in nets]
    (a_left, a_right), (b_left, b_right) = trunks(canvas, Block("b", nets, nmos=()), tracks)
    assert (a_left + a_right) / 2 == pytest.approx(5.0, abs=0.005)
    assert b_left - a_right == pytest.approx(0.3)


@pytest.mark.parametrize("heights", [(0.0, 6.0), (6.0, 0.0)])
def test_inner_trunk_spans_its_lowest_to_highest_track(canvas, heights):
    tracks = [Track("A", height, height + 0.61, 1.0, 3.0) for height in heights]
    cell = canvas.cell("route")
    Block("b", (), nmos=()).route(canvas, cell, tracks, (0.0, 0.0, 20.0, 20.0))
    box = db.Region(cell.shapes(canvas.index("Metal3"))).bbox().to_dtype(canvas.layout.dbu)
    assert (box.bottom, box.top) == pytest.approx((0.0, 6.61))
