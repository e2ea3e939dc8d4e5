import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from bazaarcells import sizing
from bazaarcells.blocks import Reference
from bazaarcells.blocks.reference import BANK, PORTS, PROBES
from bazaarcells.checks.reference import HELD, nearest_code
from bazaarcells.layout import Canvas
from bazaarcells.primitives import Resistor, RuleError
from netlists import subcircuits, transistors as netlist_transistors

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"}
# nets that join two or more cells and are no port, labelled on their channel track
JOINED = {"drain8", "ctat", "ptat", "r2_1"}
# the bank's diode nets and the gates of the cascodes over its outputs
DIODES = ("ibank", "xfeed")
CASCODE_GATES = ("ibank_top", "xfeed_low")
# the node that feeds each diode, through the diode-connected cascode above it
DIODE_FEEDS = {"xfeed": "xfeed_low"}

def transistors():
    """The reference's MOS lines by instance name, widths as the total over the fingers."""
    return netlist_transistors("reference", Reference().netlist())


def test_ports_and_cells():
    cells = subcircuits(Reference().netlist())
    assert set(cells) == {"reference", "reference_r1", "reference_r2"}
    assert cells["reference"][0] == ["VDDH", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "ISTACK", "IBUFR", "IBUFF", "IOTA",
                                     "IBOOST", "IREPLICA", "IRAMP", "IXBIAS"]
    assert cells["reference"][0] == list(PORTS) == list(Reference().ports())


def test_only_kit_devices_and_own_cells():
    cells = subcircuits(Reference().netlist())
    for name, (_, lines) in cells.items():
        for line in lines:
            # every element is a subcircuit call: no ideal source, resistor or capacitor
            assert line.startswith("x"), f"{name}: {line}"
            assert " m=" not in line
            model = next(word for word in line.split() if not word.startswith("x") and "=" not in word
                         and (word in MODELS or word in cells))
            assert model in MODELS or model in cells


def test_sizes_follow_the_sizing_code():
    reference = Reference()
    design = sizing.reference_core()
    assert (reference.ptat_units, reference.ctat_units) == (design.ptat_units, design.ctat_units)
    assert reference.r1.l == pytest.approx(design.r1.length)
    assert reference.r2.l == pytest.approx(design.r2.length)
    assert reference.r2_strings == design.strings
    assert (reference.r1.segments, reference.r2.segments) == (design.r1.segments, design.r2.segments)
    assert reference.pair_fingers * reference.pair_w / reference.pair_l == pytest.approx(design.pair_squares)
    # the signed-off resistor_trim is R1
    assert dataclasses.replace(reference.r1, name="resistor_trim") == Resistor(name="resistor_trim")


def test_pair8_is_eight_tiles_on_its_own_source():
    reference = Reference()
    devices = transistors()
    pair1 = devices["xpair1"]
    tiles = [device for name, device in devices.items() if re.fullmatch(r"xpair8_\d+", name)]
    assert len(tiles) == reference.ratio == 8
    assert sum(tile.fingers for tile in tiles) == 8 * pair1.fingers
    assert sum(tile.w for tile in tiles) == pytest.approx(8 * pair1.w)
    for tile in tiles:
        # the body is on the source, the node over R1, in the isolated p-well
        assert (tile.drain, tile.gate, tile.source, tile.body) == ("drain8", "ctat", "ptat", "ptat")
        assert (tile.model, tile.l, tile.w / tile.fingers) == (pair1.model, pair1.l, pair1.w / pair1.fingers)
    assert (pair1.drain, pair1.gate, pair1.source, pair1.body) == ("drain1", "ctat", "VSS", "VSS")


def test_mirror_units_and_resistors():
    devices = transistors()
    lines = {line.split()[0]: line for line in subcircuits(Reference().netlist())["reference"][1]}
    assert (devices["xptat_out"].fingers, devices["xptat_in"].fingers, devices["xptat_copy"].fingers) == (3, 7, 7)
    assert (devices["xctat_out"].fingers, devices["xctat_in"].fingers) == (2, 4)
    assert lines["xr1"].split()[1:3] == ["ptat", "VSS"]
    assert [lines[f"xr2_{index}"].split()[1:3] for index in range(2)] == [["ctat", "r2_1"], ["r2_1", "VSS"]]


def test_kick_is_the_gate_of_a_pmos_on_vddh():
    kick = transistors()["xkick"]
    assert (kick.drain, kick.gate, kick.source, kick.body, kick.model) == ("VDDH", "kick", "VDDH", "VDDH", "sg13_hv_pmos")
    assert "cap_cmim" not in Reference().netlist()


def test_every_bank_port_is_in_the_netlist():
    ports = subcircuits(Reference().netlist())["reference"][0]
    drains = {device.drain for device in transistors().values()}
    for port in BANK:
        assert port in ports
        assert port in drains, port


def squares(devices, source, drain, gate):
    """W / L of the devices on gate from source to drain, two in series through a node of their own
    counted as one of their summed length."""
    total = 0.0
    for device in devices:
        if device.gate != gate or device.drain != drain:
            continue
        length = device.l
        if device.source != source:
            (upper,) = [other for other in devices
                        if other.gate == gate and other.drain == device.source and other.source == source]
            assert upper.w == device.w
            length += upper.l
        total += device.w / length
    return total


def test_bank_copy_of_iref_is_half_the_stack_copy():
    devices = list(transistors().values())
    for gate, cascode, stack_node, bank_node in (("pgate", "pcascode", "pout", "pbank"),
                                                 ("cgate", "ccascode", "cout", "cbank")):
        stack = squares(devices, "VDDH", stack_node, gate), squares(devices, stack_node, "ISTACK", cascode)
        bank = squares(devices, "VDDH", bank_node, gate), squares(devices, bank_node, "ibank_top", cascode)
        assert bank == pytest.approx((stack[0] / 2, stack[1] / 2)), gate
    # 3 and 2 units of 4 um by 10 um
    assert squares(devices, "VDDH", "pout", "pgate") == pytest.approx(1.2)
    assert squares(devices, "VDDH", "cout", "cgate") == pytest.approx(0.8)


def test_ptat_and_ctat_mirrors_use_one_unit():
    for device in transistors().values():
        if device.gate in ("pgate", "cgate"):
            assert (device.model, device.w / device.fingers, device.l) == ("sg13_hv_pmos", 4.0, 10.0)
        if device.gate in ("pcascode", "ccascode"):
            assert (device.model, device.w / device.fingers, device.l) == ("sg13_hv_pmos", 4.0, 1.0)


def test_ramp_output_is_one_ptat_unit_with_its_cascode():
    devices = transistors()
    (cascode,) = [device for device in devices.values() if device.drain == "IRAMP"]
    (unit,) = [device for device in devices.values() if device.drain == cascode.source and device.gate != "EN"]
    assert (cascode.gate, unit.gate, unit.source) == ("pcascode", "pgate", "VDDH")
    assert (unit.fingers, cascode.fingers) == (1, 1)
    assert unit.w == devices["xptat_in"].w / devices["xptat_in"].fingers
    # one unit of the PTAT input's seven carries a seventh of the branch
    design = sizing.reference_core()
    direction, current, _, _ = BANK["IRAMP"]
    assert direction == "source"
    assert current == pytest.approx(design.ptat_current / devices["xptat_in"].fingers * 1e9, abs=0.05)


def output_current(devices, net, bank):
    """The current of a bank output from its unit devices against its diode's, with bank into ibank."""
    feed = next((device.source for device in devices if device.drain == net and device.gate in CASCODE_GATES), net)
    units = [device for device in devices if device.drain == feed and device.gate in DIODES and device.gate != feed]
    (gate,) = {device.gate for device in units}
    diode = [device for device in devices if device.drain == device.gate == gate]
    # the units must match their diode to count them
    assert {(device.w, device.l, device.fingers) for device in units + diode} == {(diode[0].w, diode[0].l, 1)}
    into = bank if gate == "ibank" else output_current(devices, DIODE_FEEDS[gate], bank)
    return into * len(units) / len(diode)


@pytest.mark.parametrize("port", [port for port in BANK if port not in ("ISTACK", "IRAMP")])
def test_bank_units_give_the_design_ratio(port):
    # the bank takes half of I_REF
    devices = list(transistors().values())
    assert output_current(devices, port, BANK["ISTACK"][1] / 2) == pytest.approx(BANK[port][1])


def test_drawn_top_cell_labels_the_ports_as_pins():
    canvas = Canvas()
    top = Reference().draw(canvas)
    assert top.name == "reference"
    labels = []
    for layer in canvas.layout.layer_indexes():
        labels += [(shape.text_string, shape.dtext.position()) for shape in top.shapes(layer).each() if shape.is_text()]
    pins = [shape.dbbox() for shape in top.shapes(canvas.index("Metal3", "pin")).each()]
    pinned = sorted(text for text, point in labels if any(box.contains(point) for box in pins))

    assert sorted(text for text, _ in labels) == sorted([*PORTS, *PROBES, *JOINED])
    assert pinned == sorted(PORTS)


@pytest.mark.parametrize(
    "change, message",
    [
        (dict(ptat_units=(0, 7)), "ptat_units"),
        (dict(ctat_units=(1,)), "ctat_units"),
        (dict(pair_fingers=0), "pair_fingers"),
        (dict(pair_rows=0), "pair_rows"),
        (dict(r2_strings=True), "r2_strings"),
        (dict(r2=Resistor(bits=2, name="reference_r2")), "3 trim bits"),
        (dict(r2=Resistor(name="reference_r1")), "own cell names"),
    ],
)
def test_refusals(change, message):
    with pytest.raises(RuleError, match=message):
        dataclasses.replace(Reference(), **change).netlist()


@pytest.mark.parametrize("diode, currents", [
    ("ibank_top", {"ibank_top": 200.0, "IOTA": 50.0, "IBOOST": 50.0, "IREPLICA": 50.0, "xfeed_low": 200.0}),
    ("xfeed_low", {"xfeed_low": 200.0, "IXBIAS": 200.0}),
])
def test_bank_cascodes_run_at_their_diode_cascode_density(diode, currents):
    # each cascode on the diode's gate carries fingers in proportion to its design current, so its source
    # sits at the diode's voltage; widths are totals over the fingers
    cascodes = {device.drain: device for device in transistors().values() if device.gate == diode}
    assert set(cascodes) == set(currents)
    density = {net: device.w / device.l / currents[net] for net, device in cascodes.items()}
    assert max(density.values()) == pytest.approx(min(density.values()))


@pytest.mark.parametrize("low, high, code", [(1, 6, 1), (6, 1, 6)])
def test_nearest_code_picks_the_current_nearest_400_na(low, high, code):
    # every code far from the design but two, 2 nA and 3 nA away, in either order
    currents = {f"iref_code{index}_na": 300.0 + index for index in range(8)}
    currents[f"iref_code{low}_na"] = 402.0
    currents[f"iref_code{high}_na"] = 397.0
    assert nearest_code(currents) == (code, 402.0)


def test_nearest_code_needs_every_code():
    with pytest.raises(KeyError):
        nearest_code({f"iref_code{index}_na": 400.0 for index in range(7)})


def test_held_ports_match_the_reference_bench():
    # the runner's deck holds every port as benches/reference.sp does
    bench = (Path(__file__).resolve().parent.parent / "benches" / "reference.sp").read_text().splitlines()
    assert set(HELD) <= set(bench)


def isolation_box():
    """The kit isolbox's w and l for the drawn isolation: the p-well inside the NWell ring plus the
    model's own 1.05 um ring on each side, so that its junction area and perimeter are the drawn ones."""
    canvas = Canvas()
    top = Reference().draw(canvas)
    wells = db.Region(top.begin_shapes_rec(canvas.index("NWell"))).merged()
    holes = [polygon for polygon in wells.each() if polygon.holes()]
    assert len(holes) == 1
    inner = db.Polygon(list(holes[0].each_point_hole(0))).bbox()
    return round(inner.width() * canvas.layout.dbu + 2.1, 3), round(inner.height() * canvas.layout.dbu + 2.1, 3)


def test_every_reference_bench_adds_the_drawn_isolation_junction():
    width, length = isolation_box()
    decks = sorted((Path(__file__).resolve().parent.parent / "benches").glob("reference*.sp"))
    assert len(decks) >= 12
    for deck in decks:
        lines = [line.split() for line in deck.read_text().splitlines() if line.startswith("xiso ")]
        assert len(lines) == 1, deck.name
        words = lines[0]
        assert words[1:5] == ["xref.ptat", "vddh", "0", "isolbox"], deck.name
        size = dict(word.split("=") for word in words[5:])
        assert float(size["w"].rstrip("u")) == pytest.approx(width, abs=0.01), deck.name
        assert float(size["l"].rstrip("u")) == pytest.approx(length, abs=0.01), deck.name


def test_inner_nodes_of_the_pmos_pairs_are_held_while_en_is_low():
    devices = transistors()
    held = {device.drain for device in devices.values() if device.gate == "EN" and device.source == "VDDH"}
    # the mirror gates, the cascode gates and every source that no VDDH device feeds directly
    inner = {device.source for device in devices.values() if device.model == "sg13_hv_pmos" and device.source != "VDDH"}
    assert inner - {"rearm"} <= held
    assert {"pgate", "cgate", "pcascode", "ccascode", "kick"} <= held
    low = {device.drain for device in devices.values() if device.gate == "enb" and device.source == "VSS"}
    assert {"sense", "drain1", "drain8", "ibank", "ibank_top", "iota_c", "iboost_c", "ireplica_c", "xfeed_c"} <= low
    # the enable inverter
    assert (devices["xenable_up"].gate, devices["xenable_down"].gate) == ("EN", "EN")
    assert devices["xenable_up"].drain == devices["xenable_down"].drain == "enb"


def test_rearm_pair_lifts_kick_from_the_ptat_cascode_gate_while_sense_is_low():
    devices = transistors()
    diode, switch = devices["xrearm_diode"], devices["xrearm"]
    assert (diode.source, diode.gate, diode.drain) == ("pcascode", "rearm", "rearm")
    assert (switch.source, switch.gate, switch.drain) == ("rearm", "sense", "kick")
    assert {diode.model, switch.model} == {"sg13_hv_pmos"}
