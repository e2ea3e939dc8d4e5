import re
from pathlib import Path

import pytest

from bazaarcells import sizing, spice
from bazaarcells.blocks import Stimulator
from bazaarcells.checks import budget
from bazaarcells.checks.charge import drawn_array
from bazaarcells.checks.stack import SEGMENTS, TARGET
from bazaarcells.fit import locked_corners

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = {corner.name: corner for corner in locked_corners()}["tt"]
STACK = "@n.xdut.xrect.xreplica_cascode.nsg13_hv_nmos[ids]"
BUFFER = "@n.xdut.xrect.xbuffer.nsg13_hv_nmos[ids]"

# the zero-volt sources sum to the bench's own supply current up to the solver's tolerance
SUPPLY_SHARE = 1e-3


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the text exactly once"
    return text.replace(old, new)


def bench_sources(bench, codes_high=False):
    """A bench's title and its lines before the control section, with every code bit high if asked."""
    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    lines = body.split("\n.control\n")[0]
    if codes_high:
        for bit in range(4):
            lines = replace_once(lines, f"\nvc{bit} code{bit} 0 0\n", f"\nvc{bit} code{bit} 0 {{vdd}}\n")
    return title, lines


def deck(bench, analysis, netlist=None, codes_high=False):
    title, lines = bench_sources(bench, codes_high)
    netlist = netlist or (ROOT / "cells" / "stimulator.spice").read_text()
    return "\n".join([title, ".include corner.inc", netlist, lines, ".control", *analysis, ".endc", ".end", ""])


def split_supply(netlist):
    """The netlist with each instance of the top cell on its own VDDH net through a zero-volt source,
    and the cell of each instance."""
    top = re.search(r"^\.subckt stimulator .*?^\.ends stimulator$", netlist, re.M | re.S)[0]
    first, *instances, last = top.splitlines()
    lines, cells = [first], {}
    for line in instances:
        name, *nodes, cell = line.split()
        assert "VDDH" in nodes, line
        cells[name] = cell
        lines.append(f"v{name} VDDH vddh_{name} 0")
        lines.append(" ".join([name, *(f"vddh_{name}" if node == "VDDH" else node for node in nodes), cell]))
    lines.append(last)
    return netlist.replace(top, "\n".join(lines)), cells


@pytest.fixture(scope="module")
def stack_ratio():
    table = sizing.default_table()
    stack = sizing.reference_stack(drawn_array(table).unit_fingers, TARGET, SEGMENTS, corners=("tt",), table=table)
    return stack.ratio["tt"]


@pytest.fixture(scope="module")
def rect(tmp_path_factory):
    analysis = ["op", "let output_ua = -i(vout) * 1e6", f"let stack_ua = {STACK} * 1e6", "print output_ua stack_ua"]
    folder = tmp_path_factory.mktemp("rect")
    return spice.figures(spice.run(deck("stimulator_rect.sp", analysis, codes_high=True), folder, TYPICAL))


def test_full_scale_against_the_stack_ratio(rect, stack_ratio):
    output, stack = rect["output_ua"] * 1e-6, rect["stack_ua"] * 1e-6
    assert stack == pytest.approx(400e-9, rel=0.07)
    assert output / stack == pytest.approx(sizing.FULL_CODE * stack_ratio, rel=budget.FULL_SCALE_BOUND)
    result = budget.compare_full_scale(output, stack, stack_ratio)
    assert result.passed, f"full scale {output * 1e6:.3f} uA is {result.error:+.2%} off I_REF x ratio"


def test_full_scale_comparison_catches_a_stack_for_16_and_a_factor_of_2(rect, stack_ratio):
    output, stack = rect["output_ua"] * 1e-6, rect["stack_ua"] * 1e-6
    # 16.67 / 16 is 4% and the 1% bound is well inside it
    assert not budget.compare_full_scale(output, stack, 16.0).passed
    assert not budget.compare_full_scale(output, stack, 2 * stack_ratio).passed
    assert not budget.compare_full_scale(output, stack / 2, stack_ratio).passed


def test_static_power_by_block(tmp_path):
    netlist, cells = split_supply(Stimulator().netlist())
    assert sorted(cells.values()) == sorted(budget.BLOCKS)
    reads = [f"let {name}_na = i(v.xdut.v{name}) * 1e9" for name in cells]
    printed = " ".join(f"{name}_na" for name in cells)
    analysis = ["op", *reads, "let supply_na = -i(vsup) * 1e9", f"print supply_na {printed}"]
    figures = spice.figures(spice.run(deck("stimulator_power.sp", analysis, netlist), tmp_path / "split", TYPICAL))
    measured = {cells[name]: figures[f"{name}_na"] * 1e-9 for name in cells}

    rows = budget.compare_power(measured)
    report = ", ".join(f"{row.block} {row.measured * 1e9:.0f} nA ({row.difference * 1e9:+.0f})" for row in rows)
    assert all(row.passed for row in rows), report
    assert budget.worst_block(rows).passed

    # the parts add up to the power bench's own figure
    title, body = (ROOT / "benches" / "stimulator_power.sp").read_text().split("\n", 1)
    text = "\n".join([title, ".include corner.inc", (ROOT / "cells" / "stimulator.spice").read_text(), body])
    bench = spice.figures(spice.run(text, tmp_path / "bench", TYPICAL))
    total = sum(measured.values())
    assert total == pytest.approx(bench["supply_ua"] * 1e-6, rel=SUPPLY_SHARE)
    assert total == pytest.approx(figures["supply_na"] * 1e-9, rel=SUPPLY_SHARE)
    assert total * TYPICAL.vdd == pytest.approx(bench["static_uw"] * 1e-6, rel=SUPPLY_SHARE)
    assert total == pytest.approx(sum(budget.block_budget().values()), rel=budget.POWER_SHARE)


def test_rect_loop_margin_against_its_poles(tmp_path, kit):
    # the loop bench's rect case at code 15: VC at the rect level, then Z with the loop closed and
    # Z0 with VGR held, and the return ratio Z0 / Z - 1 at D
    analysis = [
        "op",
        "let level = v(xdut.vgr)",
        "alter vvc dc = $&level",
        "op",
        f"let stack_na = {STACK} * 1e9",
        f"let buffer_na = {BUFFER} * 1e9",
        "print stack_na buffer_na",
        "alter iinj acmag = 1",
        "ac dec 20 100 100meg",
        "let closed = v(xdut.d)",
        "set closedplot = $curplot",
        "alter chold = 1",
        "ac dec 20 100 100meg",
        "let loop = v(xdut.d) / {$closedplot}.closed - 1",
        "let loop_db = db(loop)",
        "let loop_deg = 180 / pi * cph(loop)",
        "meas ac crossing when loop_db = 0 fall = 1",
        "meas ac phase find loop_deg when loop_db = 0 fall = 1",
        "let margin_deg = 180 + phase",
        "let crossing_khz = crossing / 1000",
        "print margin_deg crossing_khz",
    ]
    figures = spice.figures(spice.run(deck("stimulator_loop.sp", analysis, codes_high=True), tmp_path, TYPICAL))
    law = sizing.default_table().law("tt")
    estimate = budget.rect_loop_margin(law, *budget.cmim_figures(kit), iref=figures["stack_na"] * 1e-9,
                                       buffer=figures["buffer_na"] * 1e-9)
    result = budget.compare_loop(estimate, figures["margin_deg"], figures["crossing_khz"] * 1e3)
    assert result.passed, (f"simulated {result.margin:.2f} deg at {result.crossover / 1e3:.1f} kHz, "
                           f"hand {estimate.margin:.2f} deg at {estimate.crossover / 1e3:.1f} kHz")
    # the crossover lies below the buffer's pole, so the margin lies between 45 and 90 degrees
    assert 45 < result.margin < 90
