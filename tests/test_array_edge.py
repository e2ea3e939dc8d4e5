import math
from pathlib import Path

import pytest

from bazaarcells import sizing, spice
from bazaarcells.checks import charge
from bazaarcells.fit import locked_corners
from bazaarcells.primitives import BinaryArray
from bazaarcells.waveform import read_wrdata
from netlists import bench_parameter

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("array_edge.sp", "array_op.sp")

TT = spice.Corner("tt", "tt", 3.3, 27)
START = 5e-6


def deck(text, netlist):
    lines = text.splitlines()
    return "\n".join([lines[0], ".include corner.inc", netlist, *lines[1:]]) + "\n"


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
def test_bench_rise_start_is_the_charge_checks(name, corner):
    table = sizing.default_table()
    law = table.law(corner.name)
    ramp = sizing.ramp(period=charge.PHASE, table=table)
    expected = ramp.efolds(law, corner.res, corner.cap, table=table)
    assert bench_parameter(name, "efolds", corner.vdd) == pytest.approx(expected, abs=0.001)


def test_fast_cold_starts_lowest():
    # 0.01470 of the PTAT branch, 2.0445 n UT / 163.93 kOhm at bcs and -40 C, for 100 us
    # into 3.6882 pF at bcs: 0.01470 x 2.0445 x 100 us / (163.93 kOhm x 3.6882 pF) by hand
    assert bench_parameter("array_edge.sp", "efolds", 3.63) == pytest.approx(4.970, abs=0.01)
    efolds = [bench_parameter("array_edge.sp", "efolds", vdd) for vdd in (3.63, 3.3, 2.97)]
    assert efolds[0] > efolds[1] > efolds[2]


def run_edge(tmp_path, stop=None):
    text = (ROOT / "benches" / "array_edge.sp").read_text()
    text = text.replace("  let iout = i(vmeas)\n", "  let iout = i(vmeas)\n  wrdata edge{$&index} iout\n")
    if stop:
        text = text.replace(".param stop = 50u", f".param stop = {stop}")
    output = spice.run(deck(text, BinaryArray().netlist()), tmp_path, TT)
    return spice.figures(output)


def last_outside_band(times, current):
    final = current[-1]
    outside = [time for time, value in zip(times, current) if abs(value / final - 1) > 0.01]
    return outside[-1]


def test_settling_against_a_second_reading_of_the_waveform(tmp_path):
    figures = run_edge(tmp_path)
    for index, code in enumerate((1, 15)):
        times, (current,) = read_wrdata(tmp_path / f"edge{index}", 1)
        settle = (last_outside_band(times, current) - START) * 1e6
        assert figures[f"settle_code{code}_us"] == pytest.approx(settle, abs=0.15)
        assert figures[f"settled_code{code}_ua"] == pytest.approx(current[-1] * 1e6, rel=1e-6)

    # 15 units at 6.667 uA x exp(-4.000), less the drain factor between the diode's drain near 0.4 V and X at 0.2 V
    law = sizing.default_table().law("tt")
    expected = 15 * 6.6667 * math.exp(-4.000) * law.drain(0.2) / law.drain(0.4)
    assert expected == pytest.approx(1.652, abs=0.001)
    assert figures["settled_code15_ua"] == pytest.approx(expected, rel=0.03)
    assert figures["settled_code1_ua"] == pytest.approx(figures["settled_code15_ua"] / 15, rel=0.02)
    assert figures["settle_code15_us"] < figures["settle_code1_us"]


def test_window_too_short_to_settle_reports_the_window(tmp_path):
    figures = run_edge(tmp_path, stop="14u")
    assert figures["settle_code1_us"] == pytest.approx(9.0)
    assert figures["settle_code15_us"] == pytest.approx(9.0)
