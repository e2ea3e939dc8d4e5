import dataclasses
import klayout.db as db
import pytest

from bazaarcells import sizing
from bazaarcells.build import SIGNED_OFF, VARIANTS
from bazaarcells.layout import RuleError
from bazaarcells.primitives import GuardRing, Resistor
from bazaarcells.primitives import resistor

TRIM = Resistor(name="resistor_trim")
RATIO = Resistor(segments=2, ratio=4, bits=0, name="resistor_ratio")


def elements(instance):
    return [line.split() for line in instance.netlist().splitlines()[1:-1]]


# netlist

def test_trimmed_netlist_has_a_line_for_every_drawn_segment_and_switch():
    lines = TRIM.netlist().splitlines()
    assert lines[0] == ".subckt resistor_trim PLUS MINUS TRIM0 TRIM1 TRIM2 VSS"
    parts = elements(TRIM)
    segments = [part for part in parts if part[4] == "rppd"]
    switches = [part for part in parts if part[5:6] == ["sg13_hv_nmos"]]
    assert len(segments) == 14 + 7 + 2
    assert segments[0][1:4] == ["VSS"] * 3 and segments[-1][1:4] == ["VSS"] * 3
    assert segments[1][1:3] == ["T1", "MINUS"] and segments[-2][1:3] == ["PLUS", "N20"]
    assert [switch[1:4] for switch in switches if switch[2] != "VSS"] == [
        ["T1", "TRIM0", "MINUS"], ["T2", "TRIM1", "T1"], ["T3", "TRIM2", "T2"]]
    assert all(part[-2:] == ["w=0.5u", "l=20.975u"] for part in segments)
    assert not any(word.startswith("m=") for part in parts for word in part)


def test_ratioed_netlist_holds_k_times_the_segments_in_string_a():
    parts = elements(RATIO)
    ends = [part[1:3] for part in parts if part[4] == "rppd" and part[1] != "VSS"]
    a = [end for end in ends if "A" in end[0] + end[1]]
    b = [end for end in ends if "B" in end[0] + end[1]]
    assert len(a) == 8 and len(b) == 2
    assert a[0][1] == "MINUSA" and a[-1][0] == "PLUSA"
    assert b == [["B1", "MINUSB"], ["PLUSB", "B1"]]


@pytest.mark.parametrize("ratio, segments", [(4, 2), (3, 2), (8, 1), (2, 3), (1, 4)])
def test_ratioed_order_shares_one_centre(ratio, segments):
    order = Resistor(segments=segments, ratio=ratio, bits=0).order()
    assert order[0] == order[-1] == "D"
    core = order[1:-1]
    assert core == core[::-1]
    assert core.count("A") == ratio * segments and core.count("B") == segments


def test_trim_groups_sit_at_the_minus_end():
    _, nodes = TRIM.strings()[""]
    assert [nodes.index(f"T{bit}") for bit in (1, 2, 3)] == [1, 3, 7]
    assert TRIM.count() == 21


# parameters

@pytest.mark.parametrize(
    "size, message",
    [
        (dict(w=0.495), "w = 0.495"),
        (dict(w=10.005), "w = 10.005"),
        (dict(l=0.495), "l = 0.495"),
        (dict(l=100.005), "l = 100.005"),
        (dict(space=0.175), "space = 0.175"),
        (dict(space=5.005), "space = 5.005"),
        (dict(w=0.503), "grid"),
        (dict(l=20.972), "grid"),
        (dict(space=0.302), "grid"),
        (dict(segments=0), "segments with 3 trim bits must be a whole number from 1 to 57"),
        (dict(segments=58), "from 1 to 57, got 58"),
        (dict(segments=65, bits=0, l=1), "from 1 to 64, got 65"),
        (dict(bits=-1), "bits must be a whole number from 0 to 3"),
        (dict(bits=4), "bits must be a whole number from 0 to 3"),
        (dict(bits=True), "bits must be a whole number"),
        (dict(ratio=-1, bits=0), "ratio must be a whole number from 0 to 8"),
        (dict(ratio=9, bits=0, segments=2), "ratio must be a whole number from 0 to 8"),
        (dict(ratio=4, bits=0, segments=0), "string B must be a whole number from 1 to 8"),
        (dict(ratio=4, bits=0, segments=9), "string B must be a whole number from 1 to 8"),
        (dict(ratio=3, bits=0, segments=3), "cannot share a centre"),
        (dict(ratio=4, bits=1, segments=2), "bits must be 0"),
        (dict(ring=GuardRing(clearance=0.495)), "clearance 0.495"),
        (dict(switch_w=0.29), "w = 0.29"),
        (dict(switch_w=10.01), "w = 10.01"),
        (dict(switch_l=0.445), "l = 0.445"),
        (dict(switch_l=10.01), "l = 10.01"),
    ],
)
def test_sizes_just_past_each_limit_fail(kit, size, message):
    with pytest.raises(RuleError, match=message):
        Resistor(**size).check(kit)


def test_limits_themselves_pass(kit):
    Resistor(w=0.5, l=0.5, space=0.18, segments=1, bits=0, ring=GuardRing(clearance=0.5)).check(kit)
    Resistor(w=10, l=100, space=5, segments=57, bits=3, switch_w=10, switch_l=10).check(kit)
    Resistor(w=0.5, l=0.5, segments=8, ratio=8, bits=0).check(kit)
    Resistor(l=1, segments=64, bits=0).check(kit)
    Resistor(segments=2, ratio=1, bits=0).check(kit)
    Resistor(switch_w=0.3, switch_l=0.45).check(kit)


def test_switch_size_is_not_judged_without_trim_bits(kit):
    # with no trim bit there is no switch to draw, so its size is not judged
    Resistor(bits=0, switch_w=0.29).check(kit)


def test_variants_hold_the_smallest_and_largest_legal_values(kit):
    mine = [instance for instance in VARIANTS if isinstance(instance, Resistor)]
    for instance in mine:
        instance.check(kit)
    assert min(instance.w for instance in mine) == 0.5 and max(instance.w for instance in mine) == resistor.MAX_WIDTH
    assert min(instance.l for instance in mine) == 0.5 and max(instance.l for instance in mine) == resistor.MAX_LENGTH
    assert min(instance.space for instance in mine) == kit.rule("Gat_b")
    assert max(instance.space for instance in mine) == resistor.MAX_SPACE
    assert max(instance.count() for instance in mine if not instance.ratio) == resistor.MAX_SEGMENTS
    assert {instance.bits for instance in mine} == {0, 1, 3}
    assert max(instance.ratio for instance in mine) == resistor.MAX_RATIO
    switched = [instance for instance in mine if instance.bits]
    assert min(instance.switch_w for instance in switched) == 0.3
    assert max(instance.switch_l for instance in switched) == 10


# drawing

def layer_region(canvas, cell, name):
    return db.Region(cell.begin_shapes_rec(canvas.index(name))).merged()


def test_every_segment_is_the_kit_pcell_at_one_size(canvas):
    cell = TRIM.draw(canvas)
    bodies = [shape.bbox().to_dtype(canvas.layout.dbu) for shape in layer_region(canvas, cell, "PolyRes").each()]
    assert len(bodies) == 23
    assert {(round(body.width(), 3), round(body.height(), 3)) for body in bodies} == {(0.5, 20.975)}
    pitches = sorted(round(body.left, 3) for body in bodies)
    assert {round(b - a, 3) for a, b in zip(pitches, pitches[1:])} == {0.8}


def test_ports_are_labelled_and_internal_nets_are_not(canvas):
    cell = TRIM.draw(canvas)
    canvas.flatten(cell)
    labels = set()
    for layer in ("Metal1", "Metal2", "Metal3"):
        labels |= {shape.text.string for shape in cell.shapes(canvas.index(layer, "text")).each()}
    assert labels == set(TRIM.ports())


def test_signed_off_instances_follow_the_sizing_law():
    design = sizing.trimmed_resistor()
    trimmed = next(instance for instance in SIGNED_OFF if instance.name == "resistor_trim")
    ratioed = next(instance for instance in SIGNED_OFF if instance.name == "resistor_ratio")
    assert (trimmed.w, trimmed.l, trimmed.segments, trimmed.bits) == (design.width, design.length, design.segments, design.bits)
    assert (ratioed.w, ratioed.l) == (design.width, design.length)

