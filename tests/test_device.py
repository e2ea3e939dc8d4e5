import re
from dataclasses import replace

import klayout.db as db
import pytest

from bazaarcells import spice
from bazaarcells.build import DEVICES, ISOLATED, VARIANTS
from bazaarcells.layout import Canvas, RuleError
from bazaarcells.primitives import Transistor
from bazaarcells.primitives.isolation import MAX_SPACE, Isolation
from bazaarcells.primitives.rows import MAX_FINGERS, PIN, Device, Row
from conftest import ROOT

RANGE = re.compile(r"outside (?:the kit's range )?(?P<low>[\d.]+) to (?P<high>[\d.]+) um")
TT = spice.Corner("tt", "tt", 3.3, 27)
SIGNED = DEVICES + (ISOLATED,)


def steps(low, high):
    """Every value from low to high in 5 nm steps."""
    return [round(low + index * 0.005, 3) for index in range(round((high - low) / 0.005) + 1)]


# refusals

@pytest.mark.parametrize(
    "device, message",
    [
        (Transistor(w=0.29), r"w = 0.29 um is outside the kit's range 0.3 to 10.0 um"),
        (Transistor(w=10.01), r"w = 10.01 um is outside the kit's range 0.3 to 10.0 um"),
        (Transistor(kind="pmos", w=0.29), r"pmosHV w = 0.29 um is outside the kit's range 0.3 to 10.0 um"),
        (Transistor(kind="pmos", w=10.01), r"pmosHV w = 10.01 um is outside"),
        (Transistor(w=2.005), r"w = 2.005 um must be a multiple of 10 nm"),
        (Transistor(w=0.305), r"w = 0.305 um must be a multiple of 10 nm"),
        (Transistor(l=0.445), r"nmosHV l = 0.445 um is outside the kit's range 0.45 to 10.0 um"),
        (Transistor(l=10.005), r"nmosHV l = 10.005 um is outside"),
        (Transistor(kind="pmos", l=0.395), r"pmosHV l = 0.395 um is outside the kit's range 0.4 to 10.0 um"),
        (Transistor(kind="pmos", l=10.005), r"pmosHV l = 10.005 um is outside"),
        (Transistor(l=0.453), r"l = 0.453 um is off the kit's 5 nm grid"),
        (Transistor(fingers=0), r"device fingers must be a whole number from 1 to 64, got 0"),
        (Transistor(fingers=MAX_FINGERS + 1), r"from 1 to 64, got 65"),
        (Transistor(fingers=True), r"got True"),
        (Transistor(fingers=False), r"got False"),
        (Transistor(fingers=1.5), r"got 1.5"),
        (Transistor(fingers="2"), r"got '2'"),
        (Transistor(kind="nokit"), r"kind must be nmos or pmos, not 'nokit'"),
        (Transistor(kind="NMOS"), r"not 'NMOS'"),
        (Transistor(kind=None), r"not None"),
        (Transistor(kind=["nmos"]), r"not \['nmos'\]"),
        (Transistor(w="5"), r"device w must be a number of microns, got '5'"),
        (Transistor(l=True), r"device l must be a number of microns, got True"),
        (Transistor(name="2nd"), r"'2nd' must be a letter"),
        (Transistor(name="device nmos"), r"'device nmos' must be a letter"),
        (Transistor(name="device-nmos"), r"'device-nmos' must be a letter"),
    ],
)
def test_device_past_its_limits_is_refused(kit, device, message):
    with pytest.raises(RuleError, match=message):
        device.check(kit)


@pytest.mark.parametrize(
    "device",
    [
        Transistor(w=0.3, l=0.45, fingers=1),
        Transistor(w=10, l=10, fingers=MAX_FINGERS),
        Transistor(kind="pmos", w=0.3, l=0.4, fingers=1),
        Transistor(kind="pmos", w=10, l=10, fingers=MAX_FINGERS),
    ],
    ids=["nmos smallest", "nmos largest", "pmos smallest", "pmos largest"],
)
def test_device_limits_themselves_pass(kit, device):
    device.check(kit)


@pytest.mark.parametrize(
    "device, message",
    [
        (Transistor(kind="pmos", isolated=True), r"device isolated applies to nmos only, not pmos"),
        (Transistor(isolated=1), r"device isolated must be True or False, got 1"),
        (Transistor(isolated="yes"), r"got 'yes'"),
        (Transistor(isolated=None), r"got None"),
        (Transistor(iso_tie=1.0), r"iso_tie and iso_space apply only to an isolated device"),
        (Transistor(kind="pmos", iso_space=1.0), r"apply only to an isolated device"),
        (Transistor(isolated=True, iso_tie=0.295), r"isolation tie 0.295 um is outside 0.3 to 2 um"),
        (Transistor(isolated=True, iso_tie=2.005), r"isolation tie 2.005 um is outside 0.3 to 2 um"),
        (Transistor(isolated=True, iso_space=0.385), r"isolation space 0.385 um is outside 0.39 to 4 um"),
        (Transistor(isolated=True, iso_space=4.005), r"isolation space 4.005 um is outside 0.39 to 4 um"),
        (Transistor(isolated=True, iso_tie=0.502), r"isolation tie = 0.502 um is off the kit's 5 nm grid"),
        (Transistor(isolated=True, iso_space="1"), r"isolation space must be a number of microns, got '1'"),
        (Transistor(isolated=True, iso_tie=True), r"isolation tie must be a number of microns, got True"),
    ],
)
def test_isolated_device_past_its_limits_is_refused(kit, device, message):
    with pytest.raises(RuleError, match=message):
        device.check(kit)


@pytest.mark.parametrize("isolation", [Isolation(net="D"), Isolation(net="VSS"), Isolation(substrate="B"),
                                       Isolation(net="2nd")], ids=["drain", "substrate", "body", "bad name"])
def test_isolation_nets_must_be_their_own(kit, isolation):
    block = replace(Transistor(isolated=True).block(), ports=("D", "G", "S", "B"), isolation=isolation)
    with pytest.raises(RuleError, match=r"isolation net|net name"):
        block.check(kit)


def test_isolation_limits_come_from_the_kit(kit):
    (least_tie, most_tie), (least_space, most_space) = Isolation().limits(kit)
    assert least_tie == pytest.approx(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
    assert least_space == pytest.approx(max(kit.rule("nmosi_c"), kit.rule("NW_f")))
    assert (most_tie, most_space) == (2.0, MAX_SPACE)
    assert (Isolation().tie, Isolation().space) == (0.5, least_space)


@pytest.mark.parametrize("tie, space", [(0.3, 0.39), (2.0, 4.0), (2.0, 0.39), (0.3, 4.0)])
def test_isolation_limits_themselves_pass(kit, tie, space):
    Transistor(isolated=True, iso_tie=tie, iso_space=space).check(kit)


def test_refused_device_draws_nothing(canvas):
    with pytest.raises(RuleError):
        Transistor(l=0.445, name="refused").draw(canvas)
    assert canvas.layout.cell("refused") is None


# names

def test_default_names_follow_the_kind():
    assert Transistor().name == "device_nmos"
    assert Transistor(kind="pmos").name == "device_pmos"
    assert Transistor(name="vg_switch").name == "vg_switch"


def test_signed_off_devices_are_one_of_each_kind():
    assert [(device.kind, device.name) for device in DEVICES] == [("nmos", "device_nmos"), ("pmos", "device_pmos")]
    assert DEVICES[0] == Transistor()


@pytest.mark.parametrize("kind, least_l", [("nmos", 0.45), ("pmos", 0.4)])
def test_variants_hold_the_smallest_and_largest_of_each_kind(kit, kind, least_l):
    devices = [instance for instance in VARIANTS if isinstance(instance, Transistor) and instance.kind == kind]
    for device in devices:
        device.check(kit)
        assert device.name.startswith(f"device_{kind}_")
    for name, low, high in (("w", 0.3, 10.0), ("l", least_l, 10.0), ("fingers", 1, MAX_FINGERS)):
        values = [getattr(device, name) for device in devices]
        assert min(values) == pytest.approx(low) and max(values) == pytest.approx(high), name
    assert any(round(device.l / 0.005) % 2 and device.fingers % 2 for device in devices)


def test_variants_hold_the_smallest_and_largest_isolation(kit):
    devices = [instance for instance in VARIANTS if isinstance(instance, Transistor) and instance.isolated]
    (least_tie, most_tie), (least_space, most_space) = Isolation().limits(kit)
    ties = {(device.iso_tie, device.iso_space) for device in devices}
    assert {(least_tie, least_space), (most_tie, most_space), (most_tie, least_space), (least_tie, most_space)} <= ties
    sizes = [(device.w, device.l, device.fingers) for device in devices]
    assert (0.3, 0.45, 1) in sizes and (10, 10, MAX_FINGERS) in sizes


# netlist

@pytest.mark.parametrize("kind, model, ports", [("nmos", "sg13_hv_nmos", "D G S B"),
                                                ("pmos", "sg13_hv_pmos", "D G S B VSS")])
@pytest.mark.parametrize("w, l, fingers", [(5, 0.6, 2), (0.3, 0.45, 1), (1, 0.5, 16)])
def test_netlist_is_one_device_on_the_ports(kind, model, ports, w, l, fingers):
    device = Transistor(kind=kind, w=w, l=l, fingers=fingers)
    lines = device.netlist().splitlines()
    assert lines[0] == f".subckt device_{kind} {ports}"
    assert lines[-1] == f".ends device_{kind}"
    assert len(lines) == 3
    fields = lines[1].split()
    assert fields[1:6] == ["D", "G", "S", "B", model]
    assert fields[6:] == [f"w={w * fingers:g}u", f"l={l:g}u", f"ng={fingers}"]
    assert not any(field.startswith("m=") for field in fields)


def test_isolated_netlist_has_its_body_on_b_and_no_other_element():
    device = Transistor(w=10, l=0.5, fingers=20, isolated=True)
    assert device.name == "device_nmos_isolated"
    assert device.netlist() == (
        ".subckt device_nmos_isolated D G S B ISO VSS\n"
        "xm D G S B sg13_hv_nmos w=200u l=0.5u ng=20\n"
        ".ends device_nmos_isolated\n"
    )


def test_non_isolated_netlists_are_unchanged():
    assert Transistor(isolated=False) == Transistor()
    assert Transistor().netlist() == ".subckt device_nmos D G S B\nxm D G S B sg13_hv_nmos w=10u l=0.6u ng=2\n.ends device_nmos\n"
    assert Transistor(kind="pmos", w=2, l=0.4, fingers=1).netlist() == (
        ".subckt device_pmos D G S B VSS\nxm D G S B sg13_hv_pmos w=2u l=0.4u ng=1\n.ends device_pmos\n"
    )


def test_committed_netlists_match_the_generator():
    for device in SIGNED:
        text = (ROOT / "cells" / f"{device.name}.spice").read_text()
        assert text.endswith(device.netlist())


# drawn cell

@pytest.mark.parametrize("device", SIGNED, ids=lambda device: device.name)
def test_every_port_is_a_labelled_metal3_pin(device):
    canvas = Canvas()
    cell = device.draw(canvas)
    canvas.flatten(cell)
    assert [top.name for top in canvas.layout.top_cells()] == [device.name]
    labels = [shape.text for shape in cell.shapes(canvas.index("Metal3", "text")).each()]
    assert sorted(text.string for text in labels) == sorted(device.ports())
    metal3 = db.Region(cell.shapes(canvas.index("Metal3")))
    pins = db.Region(cell.shapes(canvas.index("Metal3", "pin")))
    for text in labels:
        probe = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
        assert metal3.interacting(probe).count() == 1
        assert pins.interacting(probe).count() == 1
        # every pin ends at the top edge of the metal
        assert (metal3.bbox().top - text.y) * canvas.layout.dbu == pytest.approx(PIN / 2)


@pytest.mark.parametrize("device", SIGNED, ids=lambda device: device.name)
def test_drawn_gates_match_the_fingers(device):
    canvas = Canvas()
    cell = device.draw(canvas)
    canvas.flatten(cell)
    poly = db.Region(cell.shapes(canvas.index("GatPoly")))
    activ = db.Region(cell.shapes(canvas.index("Activ")))
    gates = (poly & activ).merged()
    dbu = canvas.layout.dbu
    # the ring's Activ crosses no poly, so every gate is a finger of the device
    assert gates.count() == device.fingers
    for gate in gates.each():
        box = gate.bbox().to_dtype(dbu)
        assert (box.width(), box.height()) == pytest.approx((device.l, device.w))


# row without dummies

def test_row_without_dummies_places_only_its_devices():
    device = Device("m", "D", "G", "S", 2.0, 0.5, 3)
    row = Row("r", "nmos", "B", (device,), dummies=False)
    assert row.placed() == (device,)
    assert row.netlist() == [device.line("nmos", "B")]
    assert row.length() == pytest.approx(device.width)
    assert [item.name for item in Row("r", "nmos", "B", (device,)).placed()] == ["r_dl", "m", "r_dr"]


@pytest.mark.parametrize("dummies", [0, 1, "no", None])
def test_row_dummies_must_be_a_boolean(kit, dummies):
    row = Row("r", "nmos", "B", (Device("m", "D", "G", "S", 2.0, 0.5),), dummies=dummies)
    with pytest.raises(RuleError, match="dummies must be True or False"):
        row.check(kit)


# draw-only sweep

def sweep():
    cases = []
    for kind in ("nmos", "pmos"):
        for length in steps(0.39, 0.5) + [0.6, 0.995, 1.0, 5.0, 9.995, 10.0, 10.005]:
            for fingers in (1, 2, 3):
                cases.append(pytest.param(Transistor(kind=kind, w=2, l=length, fingers=fingers), "l", length,
                                          id=f"{kind}-l{length:g}-f{fingers}"))
        for width in steps(0.28, 0.4) + [1.0, 2.5, 9.99, 10.0, 10.01]:
            cases.append(pytest.param(Transistor(kind=kind, w=width, l=0.5), "w", width, id=f"{kind}-w{width:g}"))
        for fingers in (0, 1, 4, 7, 32, 63, 64, 65):
            cases.append(pytest.param(Transistor(kind=kind, w=0.5, l=0.5, fingers=fingers), "fingers", fingers,
                                      id=f"{kind}-f{fingers}"))
    return cases


@pytest.mark.parametrize("device, name, value", sweep())
def test_any_size_draws_or_is_refused_by_its_range(device, name, value):
    canvas = Canvas()
    try:
        device.draw(canvas)
    except RuleError as error:
        message = str(error)
        assert re.search(rf"\b{name}\b", message) and f"{value:g}" in message, message
        if name == "fingers":
            assert not 1 <= value <= MAX_FINGERS, message
        elif "10 nm" in message:
            assert name == "w" and abs(round(value * 100) - value * 100) > 1e-6, message
        else:
            found = RANGE.search(message)
            assert found, message
            assert not float(found["low"]) <= value <= float(found["high"]), message


def isolation_sweep():
    cases = []
    for tie in (0.295, 0.3, 0.305, 1.0, 1.995, 2.0, 2.005):
        cases.append(pytest.param(Transistor(w=0.5, l=0.5, fingers=1, isolated=True, iso_tie=tie), "tie", tie,
                                  id=f"tie{tie:g}"))
    for space in (0.385, 0.39, 0.395, 0.85, 1.24, 3.995, 4.0, 4.005):
        cases.append(pytest.param(Transistor(w=0.5, l=0.5, fingers=1, isolated=True, iso_space=space), "space", space,
                                  id=f"space{space:g}"))
    return cases


@pytest.mark.parametrize("device, name, value", isolation_sweep())
def test_any_isolation_draws_or_is_refused_by_its_range(device, name, value):
    canvas = Canvas()
    try:
        cell = device.draw(canvas)
    except RuleError as error:
        message = str(error)
        assert f"isolation {name} {value:g} um is outside" in message, message
        found = RANGE.search(message)
        assert found and not float(found["low"]) <= value <= float(found["high"]), message
        return
    canvas.flatten(cell)
    labels = {text.string for text in (shape.text for shape in cell.shapes(canvas.index("Metal3", "text")).each())}
    assert labels == set(device.ports())
    assert not db.Region(cell.shapes(canvas.index("nBuLay"))).is_empty()


# the bench against a second simulation

def bench_deck():
    """The signoff bench on the schematic netlists, with the corner's models in front of it."""
    lines = (ROOT / "benches" / "device.sp").read_text().splitlines()
    cells = [(ROOT / "cells" / f"{device.name}.spice").read_text() for device in DEVICES]
    return "\n".join([lines[0], ".include corner.inc", *cells, *lines[1:]]) + "\n"


SWEEP_DECK = """on-resistance of bare devices from the slope of a drain sweep through zero
.include corner.inc
vg g 0 {vdd}
vw w 0 {vdd}
vdn dn 0 0
xn dn g 0 0 sg13_hv_nmos w={nmos_w}u l={nmos_l}u ng={nmos_ng}
vdp dp w 0
xp dp 0 w w sg13_hv_pmos w={pmos_w}u l={pmos_l}u ng={pmos_ng}
.control
dc vdn -20m 20m 40m
let nmos_sweep_ohm = 40m / (i(vdn)[0] - i(vdn)[1])
print nmos_sweep_ohm
dc vdp -20m 20m 40m
let pmos_sweep_ohm = 40m / (i(vdp)[0] - i(vdp)[1])
print pmos_sweep_ohm
.endc
.end
"""


def test_bench_on_resistance_matches_a_drain_sweep_of_the_bare_devices(tmp_path):
    bench = spice.figures(spice.run(bench_deck(), tmp_path / "bench", corner=TT))
    sizes = {}
    for device in DEVICES:
        sizes.update({f"{device.kind}_w": f"{device.w * device.fingers:g}", f"{device.kind}_l": f"{device.l:g}",
                      f"{device.kind}_ng": device.fingers})
    deck = SWEEP_DECK.replace("{vdd}", "3.3").format(**sizes)
    swept = spice.figures(spice.run(deck, tmp_path / "sweep", corner=TT))
    assert bench["nmos_ron_ohm"] == pytest.approx(swept["nmos_sweep_ohm"], rel=0.05)
    assert bench["pmos_ron_ohm"] == pytest.approx(swept["pmos_sweep_ohm"], rel=0.05)

    # the switch at the VG level sees less drive, so it is the weaker of the two
    assert bench["nmos_ron_vg_ohm"] > bench["nmos_ron_ohm"]
    assert 0 < bench["nmos_off_pa"] < 6


# the isolated body

ISO_DECK = (ROOT / "benches" / "device_iso.sp").read_text().splitlines()

BARE_ISO_DECK = """body effect of the bare device of device_nmos_isolated
.include corner.inc
vs s 0 0.1
vg g s 0.45
vdb db 0 1
xb db g s s sg13_hv_nmos w={w}u l={l}u ng={ng}
vdv dv 0 1
xv dv g s 0 sg13_hv_nmos w={w}u l={l}u ng={ng}
.control
op
let bare_body_ratio = i(vdb) / i(vdv)
print bare_body_ratio
.endc
.end
"""


def iso_bench(cell_text, folder):
    deck = "\n".join([ISO_DECK[0], ".include corner.inc", cell_text, *ISO_DECK[1:]]) + "\n"
    return spice.figures(spice.run(deck, folder, corner=TT))


def test_isolated_body_follows_the_model_and_a_body_on_vss_shows(tmp_path):
    schematic = iso_bench((ROOT / "cells" / "device_nmos_isolated.spice").read_text(), tmp_path / "schematic")
    size = {"w": f"{ISOLATED.w * ISOLATED.fingers:g}", "l": f"{ISOLATED.l:g}", "ng": ISOLATED.fingers}
    bare = spice.figures(spice.run(BARE_ISO_DECK.format(**size), tmp_path / "bare", corner=TT))
    assert schematic["iso_body_ratio"] == pytest.approx(bare["bare_body_ratio"], rel=1e-3)

    # the same cell with its body on the substrate, as a layout without the isolation would extract
    grounded = ISOLATED.netlist().replace(" S B sg13_hv_nmos", " S VSS sg13_hv_nmos")
    assert grounded != ISOLATED.netlist()
    on_vss = iso_bench(grounded, tmp_path / "grounded")
    assert on_vss["iso_body_ratio"] == pytest.approx(1, abs=1e-3)

    # the device_nmos_isolated_body row (at least 1.5) lies between the two
    assert on_vss["iso_body_ratio"] < 1.5 < schematic["iso_body_ratio"]
