import pytest

from bazaarcells import sizing, spice
from bazaarcells.fit import locked_corners
from bazaarcells.primitives import Resistor
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
TRIM = Resistor(name="resistor_trim")
RATIO = Resistor(segments=2, ratio=4, bits=0, name="resistor_ratio")


def bench_with(bench, cells, corner=True):
    """A bench's deck with the given subcircuits in place of the cells that signoff supplies."""
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    lines = [title]
    if corner:
        lines.append(".include corner.inc")
    else:
        lines.append(".param vdd=3.3")
    return "\n".join(lines + [cells, body])


@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
def test_string_against_sheet_head_and_count(tmp_path, corner):
    figures = spice.figures(spice.run(bench_with("trim.sp", TRIM.netlist()), tmp_path, corner))
    rppd = sizing.read_rppd()
    # sheet * squares + two heads, for each segment the code leaves in the string
    segment = rppd.sheet[corner.res] * TRIM.l / (TRIM.w + rppd.width_offset) + 2 * rppd.head / TRIM.w
    if corner.res == "typ" and corner.temp == 27:
        assert segment == pytest.approx(10791.4, abs=0.1)
    for code in range(8):
        hand = (21 - code) * segment
        assert figures[f"r_code{code}_kohm"] * 1e3 == pytest.approx(hand, rel=0.03)


@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
def test_trim_step_against_the_architecture(tmp_path, corner):
    figures = spice.figures(spice.run(bench_with("trim.sp", TRIM.netlist()), tmp_path, corner))
    assert 5 < figures["step_min_pct"] <= figures["step_max_pct"] < 7
    # one segment of 17 at code 4
    assert figures["step_min_pct"] == pytest.approx(100 / 17, abs=0.25)
    assert figures["step_max_pct"] == pytest.approx(100 / 17, abs=0.25)


@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
def test_switch_on_resistance_against_a_step(tmp_path, corner):
    figures = spice.figures(spice.run(bench_with("trim.sp", TRIM.netlist()), tmp_path, corner))
    segment = figures["r_code0_kohm"] / 21
    # bit b on bypasses 2^b segments and adds its switch
    for bit in range(3):
        off = figures["r_code0_kohm"]
        on = figures[f"r_code{2 ** bit}_kohm"]
        switch = on - (off - 2 ** bit * segment)
        assert 0 < switch < 0.03 * segment


@pytest.mark.parametrize(
    "case, smallest, largest",
    [("trim_steps_small_first.sp", 5 / 106, 7 / 106), ("trim_steps_large_first.sp", 5 / 105, 7 / 105)],
)
def test_trim_bench_picks_the_worst_steps_in_either_order(tmp_path, case, smallest, largest):
    deck = bench_with("trim.sp", (CASES / case).read_text(), corner=False)
    figures = spice.figures(spice.run(deck, tmp_path))
    assert figures["step_min_pct"] == pytest.approx(100 * smallest, rel=1e-4)
    assert figures["step_max_pct"] == pytest.approx(100 * largest, rel=1e-4)


@pytest.mark.parametrize("case, signed", [("ratio_a_high.sp", 0.5), ("ratio_a_low.sp", -0.5)])
def test_ratio_bench_reads_an_error_of_either_sign(tmp_path, case, signed):
    deck = bench_with("resistor.sp", (CASES / case).read_text(), corner=False)
    figures = spice.figures(spice.run(deck, tmp_path))
    assert figures["ratio_signed_pct"] == pytest.approx(signed, rel=1e-4)
    assert figures["ratio_error_pct"] == pytest.approx(0.5, rel=1e-4)
    assert figures["rb_kohm"] == pytest.approx(20, rel=1e-6)


def test_ratioed_schematic_has_no_error_of_its_own(tmp_path):
    corner = locked_corners()[0]
    figures = spice.figures(spice.run(bench_with("resistor.sp", RATIO.netlist()), tmp_path, corner))
    assert figures["ratio_error_pct"] < 1e-4
    assert figures["rb_kohm"] == pytest.approx(2 * 10.7914, rel=1e-3)
