import re
from pathlib import Path

import pytest

from bazaarcells import sizing, spice
from bazaarcells.primitives import BinaryArray
from bazaarcells.primitives.binary_array import WEIGHTS

ROOT = Path(__file__).resolve().parent.parent

TT = spice.Corner("tt", "tt", 3.3, 27)


def array_deck(netlist, bench="array.sp"):
    """A signoff bench with the corner's models and the schematic netlist in front of it."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    return "\n".join([lines[0], ".include corner.inc", netlist, *lines[1:]]) + "\n"


def halve_leg8(netlist):
    """The fault leg8_sized_4x on the netlist: each unit of the 8x leg keeps half of its fingers."""
    def halve(match):
        return f"w={float(match.group(1)) / 2:g}u l=0.5u ng={int(match.group(2)) // 2}"
    return "\n".join(
        re.sub(r"w=([\d.]+)u l=0.5u ng=(\d+)", halve, line) if line.startswith("xleg8_") else line
        for line in netlist.splitlines()
    )


def hand_dnl(unit_fingers):
    """Largest |DNL| from the sizing law, each leg carrying its fingers' share at one gate voltage."""
    law = sizing.default_table().law("tt")
    gate = law.gate_voltage(1000, 1e-6)
    legs = [law.current(fingers * 10 / 0.5, gate) for fingers in unit_fingers]
    currents = [sum(current for bit, current in enumerate(legs) if code >> bit & 1) for code in range(16)]
    lsb = currents[15] / 15
    steps = [(currents[code] - currents[code - 1]) / lsb - 1 for code in range(1, 16)]
    return max(steps, key=abs)


def test_dnl_of_a_halved_8x_leg_against_the_sizing_law(tmp_path):
    array = BinaryArray()
    fingers = [weight * array.unit_fingers for weight in WEIGHTS]
    fingers[3] //= 2
    expected = hand_dnl(fingers)
    assert expected == pytest.approx(-(3 * 15 / 11) - 1)

    output = spice.run(array_deck(halve_leg8(array.netlist())), tmp_path, TT)
    figures = spice.figures(output)
    assert figures["dnl_abs_max_lsb"] == pytest.approx(abs(expected), rel=0.02)
    assert figures["monotonic"] == 0


def test_dnl_of_the_drawn_array_is_near_the_ideal_sizing_law(tmp_path):
    array = BinaryArray()
    assert hand_dnl([weight * array.unit_fingers for weight in WEIGHTS]) == pytest.approx(0, abs=1e-12)
    figures = spice.figures(spice.run(array_deck(array.netlist()), tmp_path, TT))
    assert figures["dnl_abs_max_lsb"] < 0.01
    assert figures["monotonic"] == 1


def test_set_point_step_moves_the_current_by_the_sizing_drain_factor(tmp_path):
    """X follows VSET, so a 0.1 V step of VSET shows the legs' drain sensitivity that the drift rests on."""
    law = sizing.default_table().law("tt")
    expected = (law.drain(0.3) / law.drain(0.2) - 1) * 100
    deck = array_deck(BinaryArray().netlist(), "array_op.sp").replace(
        "op\nlet kept[0] = v(xdut.vcg)",
        "alter vout dc = 2.0\nop\nlet kept[0] = -i(vout)\nalter vset dc = 0.3\nop\nlet step_pct = (-i(vout) / kept[0] - 1) * 100\n"
        "print step_pct\nalter vset dc = 0.2\nalter vout dc = 0.3\nop\nlet kept[0] = v(xdut.vcg)", 1)
    figures = spice.figures(spice.run(deck, tmp_path, TT))
    assert expected == pytest.approx(5.4, abs=0.3)
    assert figures["step_pct"] == pytest.approx(expected, rel=0.1)


def test_drift_of_the_legs_against_the_sizing_drain_factor(tmp_path):
    """The cascode's source current is the legs' current, so its drift over the OUT sweep must
    follow the movement of X through the sizing table's drain factor; the rest of the drift
    at OUT is drain current of the cascode that never reaches X."""
    netlist = "\n".join(re.sub(r"^(xcas\d+ OUT VCG) X ", r"\1 XS ", line)
                        for line in BinaryArray().netlist().splitlines())
    netlist = netlist.replace(".ends binary_array", "vprobe XS X 0\n.ends binary_array")
    deck = array_deck(netlist).replace(".option rshunt=1e12", ".option rshunt=1e12 reltol=1e-7 abstol=1e-15 vntol=1e-9")
    deck = deck.replace("print drift_pct drift_low_ua", "print drift_pct drift_low_ua\n"
                        "let legs = i(v.xdut.vprobe)\nlet node = v(xdut.x)\n"
                        "let legs_drift_pct = (legs[125] / legs[0] - 1) * 100\nlet x_low = node[0]\nlet x_high = node[125]\n"
                        "print legs_drift_pct x_low x_high")
    figures = spice.figures(spice.run(deck, tmp_path, TT))
    law = sizing.default_table().law("tt")
    expected = (law.drain(figures["x_high"]) / law.drain(figures["x_low"]) - 1) * 100
    assert 0 < expected < 0.01
    assert figures["legs_drift_pct"] == pytest.approx(expected, rel=0.3)
    assert figures["drift_pct"] > 10 * figures["legs_drift_pct"]
