from collections import Counter
from dataclasses import replace

import pytest

from bazaarcells.build import MIRRORS, VARIANTS
from bazaarcells.checks.layout import check_layout
from bazaarcells.layout import RuleError
from bazaarcells.primitives import GuardRing, RatioMirror
from bazaarcells.primitives.guard_ring import MAX_CLEARANCE, MAX_WIDTH
from bazaarcells.primitives.mirror import MAX_COUNT, MAX_FINGERS, MAX_ROWS, MAX_SIDES, MAX_TOTAL
from bazaarcells.primitives.rows import WELL_MARGIN, tap_clearance
from bazaarcells.spice import figures, run as run_ngspice
from conftest import ROOT

BANK = (1, 1, 4, 12)


def devices(mirror):
    return [line.split() for line in mirror.netlist().splitlines()[1:-1]]


def width(device):
    return float(device[6].removeprefix("w=").removesuffix("u"))


@pytest.mark.parametrize(
    "mirror, message",
    [
        (RatioMirror(kind="cmos"), "'cmos'"),
        (RatioMirror(units=(1,)), r"2 to 6 unit counts.*\(1,\)"),
        (RatioMirror(units=(1,) * (MAX_SIDES + 1)), "2 to 6 unit counts"),
        (RatioMirror(units=[1, 1]), r"got \[1, 1\]"),
        (RatioMirror(units=(1, 0)), r"units\[1\] must be a whole number from 1 to 16, got 0"),
        (RatioMirror(units=(MAX_COUNT + 1, 1)), r"units\[0\] must be a whole number from 1 to 16, got 17"),
        (RatioMirror(units=(1, 1.0)), r"units\[1\].*got 1.0"),
        (RatioMirror(units=(True, 1)), r"units\[0\].*got True"),
        (RatioMirror(units=(16, 16, 1)), "add up to 33, more than 32"),
        (RatioMirror(fingers=0), "fingers must be a whole number from 1 to 4, got 0"),
        (RatioMirror(fingers=5), "got 5"),
        (RatioMirror(rows=0), "rows must be a whole number from 1 to 2, got 0"),
        (RatioMirror(rows=3), "got 3"),
        (RatioMirror(w=0.29), "w = 0.29"),
        (RatioMirror(w=10.01), "w = 10.01"),
        (RatioMirror(w=2.005), "10 nm"),
        (RatioMirror(w="2"), "number of microns"),
        (RatioMirror(l=0.395), "l = 0.395"),
        (RatioMirror(kind="nmos", l=0.445), "l = 0.445"),
        (RatioMirror(l=10.01), "l = 10.01"),
        (RatioMirror(l=0.453), "grid"),
        (RatioMirror(ring=GuardRing(clearance=0.615)), "NW.f1"),
        (RatioMirror(kind="nmos", ring=GuardRing(clearance=0.265)), "clearance 0.265"),
        (RatioMirror(kind="nmos", ring=GuardRing(clearance=0.395)), "clearance 0.395 um is outside 0.4 to 5 um"),
        (RatioMirror(ring=GuardRing(width=0.295, clearance=0.65)), "width 0.295"),
        (RatioMirror(name="2mirror"), "'2mirror'"),
    ],
)
def test_illegal_mirrors_fail(kit, mirror, message):
    with pytest.raises(RuleError, match=message):
        mirror.check(kit)


def test_limits_themselves_pass(kit):
    RatioMirror(w=0.3, l=0.4, units=(1, 1), fingers=1, rows=1, ring=GuardRing(width=0.3, clearance=0.62)).check(kit)
    RatioMirror(kind="nmos", w=0.3, l=0.45, ring=GuardRing(width=0.3, clearance=0.4)).check(kit)
    RatioMirror(w=10, l=10, units=(MAX_COUNT, MAX_COUNT), fingers=4, rows=2,
                ring=GuardRing(width=2.0, clearance=5.0)).check(kit)
    RatioMirror(kind="nmos", units=(1,) * MAX_SIDES).check(kit)
    assert sum((MAX_COUNT, MAX_COUNT)) == MAX_TOTAL


@pytest.mark.parametrize("kind, ports", [
    ("nmos", "IN OUT1 OUT2 OUT3 VSS"),
    ("pmos", "IN OUT1 OUT2 OUT3 VDDH VSS"),
])
def test_netlist_ports_and_bodies(kind, ports):
    mirror = RatioMirror(kind=kind, w=1, units=BANK)
    lines = mirror.netlist().splitlines()
    assert lines[0] == f".subckt {mirror.name} {ports}"
    assert lines[-1] == f".ends {mirror.name}"
    supply = "VSS" if kind == "nmos" else "VDDH"
    model = f"sg13_hv_{kind}"
    for device in devices(mirror):
        assert device[5] == model and "m=" not in " ".join(device)
        if device[0].endswith(("_dl", "_dr")):
            assert device[1:5] == [supply] * 4
        else:
            assert device[2:5] == ["IN", supply, supply]


def test_one_output_is_named_out():
    assert RatioMirror().ports() == ("IN", "OUT", "VDDH", "VSS")
    assert RatioMirror(kind="nmos").ports() == ("IN", "OUT", "VSS")


@pytest.mark.parametrize("units", [BANK, (1, 1), (3, 5, 1), (16, 4, 4, 4, 2, 2)])
@pytest.mark.parametrize("fingers", [1, 3])
def test_netlist_gate_width_follows_the_unit_counts(units, fingers):
    mirror = RatioMirror(kind="nmos", w=0.5, units=units, fingers=fingers)
    widths = Counter()
    for device in devices(mirror):
        if not device[0].endswith(("_dl", "_dr")):
            widths[device[1]] += width(device)
            assert device[8] == f"ng={fingers}"
    unit = 2 * fingers * 0.5
    drains = ["IN", *mirror.outputs()]
    assert {net: round(total / unit, 6) for net, total in widths.items()} == dict(zip(drains, units))


@pytest.mark.parametrize("units", [BANK, (1, 1), (3, 5, 1), (2, 7), (16, 4, 4, 4, 2, 2)])
@pytest.mark.parametrize("rows", [1, 2])
def test_order_is_point_symmetric_and_flipped_in_its_second_half(units, rows):
    mirror = RatioMirror(units=units, rows=rows)
    order = mirror.order()
    assert len({len(row) for row in order}) == 1
    flat = [side for row in order for side in row]
    assert flat == flat[::-1]
    assert Counter(flat) == {side: 2 * count for side, count in enumerate(units)}
    placed = [device for row in mirror.row_list() for device in row.devices]
    half = len(placed) // 2
    assert [device.flip for device in placed] == [False] * half + [True] * half


@pytest.mark.parametrize("mirror", MIRRORS, ids=lambda mirror: mirror.name)
def test_ports_are_labelled_on_metal(canvas, mirror):
    cell = mirror.draw(canvas)
    labels = set()
    for layer in ("Metal1", "Metal2", "Metal3"):
        labels |= {shape.text.string for shape in cell.shapes(canvas.index(layer, "text")).each()}
    assert labels == set(mirror.ports())


DECK = """ratioed mirror at the bank's unit current
.lib cornerMOShv.lib mos_tt
.include {netlist}
vsup vdd 0 3.3
iin vdd in {current}
xdut in out1 out2 out3 0 mirror_nmos_bank
e1 s1 0 in 0 1
v1 s1 out1 0
e2 s2 0 in 0 1
v2 s2 out2 0
e3 s3 0 in 0 1
v3 s3 out3 0
.control
op
let iin_na = {current} * 1e9
let out2_na = i(v2) * 1e9
let out3_na = i(v3) * 1e9
let gate = v(in)
print iin_na out2_na out3_na gate
.endc
.end
"""

UNIT_DECK = """one device of the mirror's unit at the mirror's gate and drain voltage
.lib cornerMOShv.lib mos_tt
vg g 0 {gate}
vd d 0 {gate}
xm d g 0 0 sg13_hv_nmos w={w}u l={l}u ng=1
.control
op
let device_na = -i(vd) * 1e9
print device_na
.endc
.end
"""


def test_bank_outputs_match_their_unit_count_of_single_devices(tmp_path):
    mirror = next(mirror for mirror in MIRRORS if mirror.name == "mirror_nmos_bank")
    assert mirror.units == BANK
    current = 200e-9
    found = figures(run_ngspice(
        DECK.format(netlist=ROOT / "cells" / "mirror_nmos_bank.spice", current=current),
        tmp_path / "mirror",
    ))
    unit = figures(run_ngspice(UNIT_DECK.format(gate=found["gate"], w=mirror.w, l=mirror.l), tmp_path / "unit"))

    # each unit is two devices, so one device at the mirror's gate carries half the input
    assert unit["device_na"] == pytest.approx(found["iin_na"] / 2, rel=0.01)
    assert found["out2_na"] == pytest.approx(4 * 2 * unit["device_na"], rel=0.01)
    assert found["out3_na"] == pytest.approx(12 * 2 * unit["device_na"], rel=0.01)
    assert found["out2_na"] == pytest.approx(4 * found["iin_na"], rel=0.02)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_variants_hold_the_smallest_and_largest_legal_values(kit, kind):
    mirrors = [instance for instance in VARIANTS if isinstance(instance, RatioMirror) and instance.kind == kind]
    shortest = 0.45 if kind == "nmos" else 0.4
    nearest = tap_clearance(kit) if kind == "nmos" else WELL_MARGIN
    ranges = {
        "w": (0.3, 10.0, lambda mirror: mirror.w),
        "l": (shortest, 10.0, lambda mirror: mirror.l),
        "fingers": (1, MAX_FINGERS, lambda mirror: mirror.fingers),
        "rows": (1, MAX_ROWS, lambda mirror: mirror.rows),
        "sides": (2, MAX_SIDES, lambda mirror: len(mirror.units)),
        "count": (1, MAX_COUNT, lambda mirror: max(mirror.units)),
        "total": (2, MAX_TOTAL, lambda mirror: sum(mirror.units)),
        "ring width": (0.3, MAX_WIDTH, lambda mirror: mirror.ring.width),
        "ring clearance": (nearest, MAX_CLEARANCE, lambda mirror: mirror.ring.clearance),
    }
    for name, (low, high, value) in ranges.items():
        values = [value(mirror) for mirror in mirrors]
        assert min(values) == pytest.approx(low) and max(values) == pytest.approx(high), name
    assert min(min(mirror.units) for mirror in mirrors) == 1
    assert any(count % 2 and count > 1 for mirror in mirrors for count in mirror.units)


class Unturned(RatioMirror):
    """The second half repeats the first instead of turning it about the centre."""

    def order(self):
        half = self.half()
        return [half + half]


class Unflipped(RatioMirror):
    def row_list(self):
        return tuple(replace(row, devices=tuple(replace(device, flip=False) for device in row.devices))
                     for row in super().row_list())


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_layout_check_passes_the_bank_and_catches_its_faults(write_cell, kind):
    sizes = dict(kind=kind, w=1, l=2, units=BANK)
    report = check_layout(write_cell(RatioMirror(**sizes).draw, "bank"))
    assert report.passed, report.problems
    groups = Counter(device.role() for device in report.devices)
    assert groups == {"IN": 2, "OUT1": 2, "OUT2": 8, "OUT3": 24, "dummy": 2}

    found = check_layout(write_cell(Unturned(**sizes).draw, "unturned")).problems
    assert found and all("common centre" in problem for problem in found), found

    found = check_layout(write_cell(Unflipped(**sizes).draw, "unflipped")).problems
    assert found and all("unequal in orientation" in problem for problem in found), found
