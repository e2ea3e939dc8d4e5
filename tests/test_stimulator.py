import dataclasses
import math
import re
from pathlib import Path

import pytest

from bazaarcells import sizing
from bazaarcells.blocks import RectLoop, SharedOta, Stimulator
from bazaarcells.blocks.stimulator import PHASES, PORTS
from bazaarcells.checks.charge import PHASE, drawn_array
from bazaarcells.checks.stack import REFERENCE_CURRENT, SEGMENTS, TARGET
from bazaarcells.fit import locked_corners
from bazaarcells.kit import find_kit
from bazaarcells.primitives import CapArray, DiffPair, RuleError
from netlists import bench_parameter, subcircuits, transistors

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("stimulator_rect.sp", "stimulator_compliance.sp", "stimulator_power.sp", "stimulator_loop.sp",
           "stimulator_op.sp")
RISE_START_BENCHES = ("stimulator_power.sp", "stimulator_loop.sp", "stimulator_op.sp")

def test_top_ports_and_cells():
    cells = subcircuits(Stimulator().netlist())
    assert cells["stimulator"][0] == list(PORTS)
    assert set(cells) == {"stimulator", "reference", "reference_r1", "reference_r2", "binary_array", "rect_loop", "cap_hold",
                          "shared_ota", "cap_compensation", "stimulator_control"}
    assert cells["stimulator"][0][:5] == ["VDDH", "VSS", "OUT", "EN", "ACTIVE"]
    assert PHASES == ("PRIME_TRACK", "PRIME_DISCHARGE", "ARM", "PHI_RISE", "PHI_RECT", "PHI_FALL")


def test_committed_netlist_is_the_generators():
    text = (ROOT / "cells" / "stimulator.spice").read_text()
    assert text.split("\n", 2)[2] == Stimulator().netlist()


def test_only_kit_devices_and_own_cells():
    cells = subcircuits(Stimulator().netlist())
    for name, (_, lines) in cells.items():
        for line in lines:
            # every element is a subcircuit call: no ideal source, resistor or capacitor
            assert line.startswith("x"), f"{name}: {line}"
            model = [word for word in line.split() if "=" not in word][-1]
            assert model in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim") or model in cells, f"{name}: {line}"
            assert not re.search(r"\bm=", line), f"{name}: {line}"


def test_every_instance_of_the_top_has_its_cells_port_count():
    cells = subcircuits(Stimulator().netlist())
    for line in cells["stimulator"][1]:
        words = line.split()
        assert len(words) - 2 == len(cells[words[-1]][0]), line


def test_bank_ports_reach_their_users():
    top = {line.split()[0]: line.split() for line in subcircuits(Stimulator().netlist())["stimulator"][1]}
    reference = dict(zip(subcircuits(Stimulator().netlist())["reference"][0], top["xref"][1:-1]))
    # the stack port feeds D, the buffers' sinks sit on their sources, the boost bias feeds the array
    assert reference["ISTACK"] == "d"
    assert reference["IBUFR"] == "vgr" and reference["IBUFF"] == "vgf"
    assert reference["IBOOST"] == top["xarray"][4] == "iboost"
    assert reference["IREPLICA"] in top["xrect"] and reference["IOTA"] in top["xota"]
    assert reference["IXBIAS"] in top["xcontrol"] and reference["IRAMP"] in top["xcontrol"]


def test_stack_is_the_sizing_codes_for_the_drawn_leg():
    table = sizing.default_table()
    array = drawn_array(table)
    stack = sizing.reference_stack(array.unit_fingers, TARGET, SEGMENTS,
                                   corners=tuple(corner.name for corner in locked_corners()), table=table)
    loop = RectLoop()
    assert TARGET == pytest.approx(100e-6 / 15 / REFERENCE_CURRENT)
    assert loop.segments == stack.segments == 6
    assert loop.segment_fingers == stack.segment_fingers
    assert loop.segment_w * loop.segment_fingers == pytest.approx(stack.segment_width, abs=0.005)
    assert loop.length == stack.length == 0.5
    segments = [device for name, device in transistors("rect_loop", Stimulator().netlist()).items()
                if name.startswith("xsegment")]
    assert len(segments) == 6
    assert all(device.gate == "VGR" and device.body == "VSS" for device in segments)


def test_stack_segments_are_in_series_from_vss_to_the_cascode():
    devices = transistors("rect_loop", RectLoop().netlist())
    chain, node = [], "VSS"
    while True:
        found = [device for name, device in devices.items() if name.startswith("xsegment") and device.source == node]
        if not found:
            break
        chain.append(found[0])
        node = found[0].drain
    assert len(chain) == 6 and node == "XS"
    assert devices["xreplica_cascode"].source == "XS" and devices["xreplica_cascode"].drain == "D"
    assert devices["xbuffer"].gate == "D" and devices["xbuffer"].source == "VGR"


def test_boost_amplifiers_sense_their_own_node_against_vset():
    rect = transistors("rect_loop", RectLoop().netlist())
    pair = [device for name, device in rect.items() if name.startswith("xamp_pin") and device.gate != device.drain]
    assert {device.gate for device in pair} == {"XS", "VSET"}
    # X above VSET lowers the cascode gate: the sense side feeds the mirror that pulls the output up
    assert {device.drain for device in pair if device.gate == "XS"} == {"NA"}
    assert rect["xamp_nmc"].gate == "NA" and rect["xamp_pmo"].drain == "VCR" and rect["xamp_nmo"].drain == "VCR"
    assert sum(name.startswith("xamp_tail") for name in rect) == RectLoop().tail_units == 2


def test_ota_follows_vc_with_vgf_on_the_inverting_side():
    devices = transistors("shared_ota", SharedOta().netlist())
    pair = {name: device for name, device in devices.items() if name.startswith("xpin")}
    assert {device.drain for device in pair.values() if device.gate == "VC"} == {"FA"}
    assert {device.drain for device in pair.values() if device.gate == "VGF"} == {"FB"}
    # FA's branch is the mirror's input, so VC rising lifts GF
    assert devices["xcascode_a"].drain == "OA" and devices["xload_cascode_a"].gate == "OA"
    assert devices["xcascode_b"].drain == "GF" and devices["xbuffer"].gate == "GF" and devices["xbuffer"].source == "VGF"


def test_ota_pair_offset_sigma_is_at_most_half_a_millivolt():
    pair = SharedOta().pair
    area = pair.w * pair.l * pair.units
    # 4.5 mV um / sqrt(W L) for each side, and the two sides differ
    sigma = math.sqrt(2) * 4.5e-3 / math.sqrt(area)
    assert sigma <= 0.5e-3
    assert sigma == pytest.approx(0.45e-3, abs=0.005e-3)


def test_ota_sinks_and_loads_are_series_stacks_of_parallel_fingers():
    ota = SharedOta()
    devices = transistors("shared_ota", ota.netlist())
    for side in ("a", "b"):
        stack = [device for name, device in devices.items() if name.startswith(f"xsink_{side}")]
        assert len(stack) == ota.sink_series == 8
        assert all(device.gate == "NBIAS" and device.l == 10 and device.fingers == 2 and device.w == 8 for device in stack)
        load = [device for name, device in devices.items() if name.startswith(f"xload_{side}") and "cascode" not in name]
        assert len(load) == ota.load_series == 2
        assert all(device.gate == "PA" and device.l == 10 and device.fingers == 2 and device.w == 4 for device in load)
    bias = [device for name, device in devices.items() if name.startswith("xbias") and device.gate == "NBIAS"]
    assert len(bias) == 8 and all(device.w == ota.sink_w for device in bias)
    # the sink's W/L is that of four single 4 um by 10 um fingers in series, at four times their gate area
    sink = [device for name, device in devices.items() if name.startswith("xsink_a")]
    assert sink[0].w / sum(device.l for device in sink) == pytest.approx(4 / 40)
    assert sum(device.w * device.l for device in sink) == pytest.approx(4 * 4 * 4 * 10)


def test_vg_selector_switches_vgr_in_rect_and_vgf_otherwise():
    devices = transistors("stimulator_control", Stimulator().netlist())
    assert devices["xselect_rect"][:3] == ("VG", "PHI_RECT", "VGR")
    assert devices["xselect_ramp"][:3] == ("VG", "RECTB", "VGF")
    assert devices["xrect_up"].drain == devices["xrect_down"].drain == "RECTB"
    assert devices["xrect_up"].gate == devices["xrect_down"].gate == "PHI_RECT"


def test_set_point_is_a_self_cascode_on_ixbias():
    devices = transistors("stimulator_control", Stimulator().netlist())
    upper, lower = devices["xset_upper"], devices["xset_lower"]
    assert (upper.drain, upper.gate, upper.source) == ("IXBIAS", "IXBIAS", "VSET")
    assert (lower.drain, lower.gate, lower.source) == ("VSET", "IXBIAS", "VSS")
    # the upper device is far wider for its length, so the lower one runs in triode at about 0.2 V
    assert (upper.w / upper.l) / (lower.w / lower.l) >= 100


def test_enable_low_holds_the_ota_and_the_rect_loop():
    ota = transistors("shared_ota", SharedOta().netlist())
    rect = transistors("rect_loop", RectLoop().netlist())
    for net in ("TAIL", "NBIAS", "FA", "FB", "GF", "VGF"):
        assert ota[f"x{net.lower()}_off"][:3] == (net, "ENB", "VSS")
    for net in ("IOTA", "PA", "OA", "PB"):
        assert ota[f"x{net.lower()}_off"][:3] == (net, "EN", "VDDH")
    for net in ("D", "VGR", "VCR", "TAIL"):
        assert rect[f"x{net.lower()}_off"][:3] == (net, "ENB", "VSS")
    assert rect["xireplica_off"][:3] == ("IREPLICA", "EN", "VDDH")


def test_hold_and_compensation_capacitors():
    kit = find_kit()
    loop, ota = RectLoop(), SharedOta()
    for capacitor in (loop.hold, ota.compensation):
        capacitor.check(kit)
    assert loop.hold.groups == (54,) and ota.compensation.groups == (10,)
    assert "xhold D VSS cap_hold" in loop.netlist()
    assert "xcompensation GF VSS cap_compensation" in ota.netlist()


@pytest.mark.parametrize("block, change, message", [
    (RectLoop, {"segments": 0}, "segments"),
    (RectLoop, {"tail_units": True}, "tail_units"),
    (RectLoop, {"pair": DiffPair(kind="nmos")}, "must be pmos"),
    (RectLoop, {"hold": CapArray(groups=(2, 4))}, "one group"),
    (SharedOta, {"sink_series": 0}, "sink_series"),
    (SharedOta, {"load_fingers": 1.5}, "load_fingers"),
    (SharedOta, {"pair": DiffPair(kind="nmos")}, "must be pmos"),
    (SharedOta, {"compensation": CapArray(groups=(3,), tops=("X",), bottom="VSS")}, "one group"),
])
def test_refusals(block, change, message):
    with pytest.raises(RuleError, match=message):
        dataclasses.replace(block(), **change).netlist()


@pytest.mark.parametrize("name", RISE_START_BENCHES)
@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
def test_bench_rise_start_is_the_sizing_codes(name, corner):
    table = sizing.default_table()
    law = table.law(corner.name)
    ramp = sizing.ramp(period=PHASE, table=table)
    assert bench_parameter(name, "efolds", corner.vdd) == pytest.approx(ramp.efolds(law, corner.res, corner.cap, table=table),
                                                                         abs=0.001)
    assert bench_parameter(name, "slope", corner.vdd) == pytest.approx(law.slope_voltage, abs=1e-6)


@pytest.mark.parametrize("name", BENCHES)
def test_every_bench_adds_the_isolation_junction_and_runs_at_trim_code_4(name):
    text = (ROOT / "benches" / name).read_text()
    assert "xiso xdut.xref.ptat vddh 0 isolbox w=45.14u l=59.98u" in text
    assert re.search(r"^vt0 trim0 0 0$", text, re.M) and re.search(r"^vt1 trim1 0 0$", text, re.M)
    assert re.search(r"^vt2 trim2 0 \{vdd\}$", text, re.M)
    assert "option klu" not in text.lower() and "rshunt" not in text.lower()


@pytest.mark.parametrize("name", BENCHES)
def test_every_bench_drives_every_port(name):
    text = (ROOT / "benches" / name).read_text()
    line = next(line for line in text.splitlines() if line.startswith("xdut "))
    assert len(line.split()) - 2 == len(PORTS)
