import dataclasses
import re

import pytest

from bazaarcells import sizing
from bazaarcells.blocks import Reference
from bazaarcells.primitives import Resistor, RuleError

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


def subcircuits(text):
    cells = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, re.M | re.S):
        cells[match[1]] = (match[2].split(), match[3].strip().splitlines())
    return cells


def test_ports_and_cells():
    cells = subcircuits(Reference().netlist())
    assert set(cells) == {"reference", "reference_r1", "reference_r2"}
    assert cells["reference"][0] == ["VDDH", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "IREF"]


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


def test_pair_ratio_and_mirror_units():
    lines = subcircuits(Reference().netlist())["reference"][1]
    devices = {line.split()[0]: line for line in lines}

    def fingers(name):
        return int(re.search(r"ng=(\d+)", devices[name])[1])

    assert fingers("xpair8") == 8 * fingers("xpair1")
    # the wide device's body is on its source, the node over R1
    assert devices["xpair8"].split()[1:5] == ["drain8", "ctat", "ptat", "ptat"]
    assert (fingers("xptat_out"), fingers("xptat_in"), fingers("xptat_copy")) == (3, 7, 7)
    assert (fingers("xctat_out"), fingers("xctat_in")) == (2, 4)
    assert devices["xr1"].split()[1:3] == ["ptat", "VSS"]
    assert [devices[f"xr2_{index}"].split()[1:3] for index in range(2)] == [["ctat", "r2_1"], ["r2_1", "VSS"]]


@pytest.mark.parametrize(
    "change, message",
    [
        (dict(ptat_units=(0, 7)), "ptat_units"),
        (dict(ctat_units=(1,)), "ctat_units"),
        (dict(pair_fingers=0), "pair_fingers"),
        (dict(r2_strings=True), "r2_strings"),
        (dict(r2=Resistor(bits=2, name="reference_r2")), "3 trim bits"),
        (dict(r2=Resistor(name="reference_r1")), "own cell names"),
    ],
)
def test_refusals(change, message):
    with pytest.raises(RuleError, match=message):
        dataclasses.replace(Reference(), **change).netlist()
