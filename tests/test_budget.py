import dataclasses
import math

import pytest

from bazaarcells import sizing
from bazaarcells.blocks import RectLoop
from bazaarcells.checks import budget
from bazaarcells.checks.budget import BudgetError
from bazaarcells.primitives import RuleError

RATIO = 16.67
DESIGN = {"reference": 2.39e-6, "binary_array": 0.45e-6, "rect_loop": 0.50e-6, "shared_ota": 0.50e-6,
          "stimulator_control": 0.0}


@pytest.fixture(scope="module")
def cmim(kit):
    return budget.cmim_figures(kit)


@pytest.fixture(scope="module")
def typical():
    return sizing.default_table().law("tt")


# full scale

def test_full_scale_by_hand():
    # 15 x 16.67 x 400 nA = 100.02 uA, and one LSB is 6.668 uA
    assert budget.full_scale(400e-9, RATIO) == pytest.approx(100.02e-6, rel=1e-9)
    assert budget.full_scale(400e-9, RATIO, code=1) == pytest.approx(6.668e-6, rel=1e-9)
    assert budget.full_scale(400e-9, RATIO, code=0) == 0


@pytest.mark.parametrize("share, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_full_scale_bound(share, passed):
    result = budget.compare_full_scale(100.02e-6 * share, 400e-9, RATIO)
    assert result.error == pytest.approx(share - 1, abs=1e-12)
    assert result.passed is passed


def test_full_scale_catches_a_stack_set_for_16_and_a_factor_of_2():
    measured = budget.full_scale(400e-9, RATIO)
    assert budget.compare_full_scale(measured, 400e-9, RATIO).passed
    assert not budget.compare_full_scale(measured, 400e-9, 16.0).passed
    assert not budget.compare_full_scale(measured, 800e-9, RATIO).passed
    assert not budget.compare_full_scale(measured / 2, 400e-9, RATIO).passed


@pytest.mark.parametrize("iref, ratio, code", [
    (0, RATIO, 15), (-400e-9, RATIO, 15), (math.nan, RATIO, 15), ("400n", RATIO, 15), (True, RATIO, 15),
    (400e-9, None, 15), (400e-9, math.inf, 15), (400e-9, RATIO, 16), (400e-9, RATIO, -1), (400e-9, RATIO, 15.0),
    (400e-9, RATIO, True),
])
def test_full_scale_refuses_garbled_inputs(iref, ratio, code):
    with pytest.raises(BudgetError):
        budget.full_scale(iref, ratio, code)


@pytest.mark.parametrize("measured", [0, -1e-4, math.nan, None, "100u"])
def test_full_scale_comparison_refuses_garbled_measurements(measured):
    with pytest.raises(BudgetError):
        budget.compare_full_scale(measured, 400e-9, RATIO)


# static power

def test_power_budget_by_block():
    # reference 2.48 - 0.20 + 0.06 + 0.05, rect loop 0.30 + 0.20, shared OTA 0.30 + 0.20
    blocks = budget.block_budget()
    assert list(blocks) == list(budget.BLOCKS)
    assert blocks == pytest.approx(DESIGN, abs=1e-15)
    assert sum(blocks.values()) == pytest.approx(3.84e-6, abs=1e-15)
    # the architecture's first row, the array's amplifier put back
    first = sum(part.current for part in budget.POWER_BUDGET[:2])
    assert first == pytest.approx(2.93e-6, abs=1e-15)


def test_power_at_the_budget_passes_with_no_difference():
    rows = budget.compare_power(dict(DESIGN))
    assert [row.block for row in rows] == list(budget.BLOCKS)
    assert all(row.passed and row.difference == pytest.approx(0, abs=1e-15) for row in rows)


@pytest.mark.parametrize("block, current, passed", [
    ("rect_loop", 0.5e-6 * 1.1499, True),
    ("rect_loop", 0.5e-6 * 1.1501, False),
    ("reference", 2.39e-6 * 0.8501, True),
    ("reference", 2.39e-6 * 0.8499, False),
    ("stimulator_control", 24.9e-9, True),
    ("stimulator_control", 25.1e-9, False),
])
def test_power_bound_of_each_block(block, current, passed):
    rows = {row.block: row for row in budget.compare_power({**DESIGN, block: current})}
    assert rows[block].difference == pytest.approx(current - DESIGN[block], abs=1e-15)
    assert rows[block].passed is passed
    assert all(row.passed for name, row in rows.items() if name != block)


@pytest.mark.parametrize("block", [name for name in budget.BLOCKS if DESIGN[name]])
@pytest.mark.parametrize("factor", [0.5, 2])
def test_power_catches_a_factor_of_2_in_any_block(block, factor):
    rows = budget.compare_power({**DESIGN, block: DESIGN[block] * factor})
    assert budget.worst_block(rows).block == block
    assert not budget.worst_block(rows).passed


def test_worst_block_in_both_orders():
    measured = {**DESIGN, "binary_array": 0.50e-6, "shared_ota": 0.56e-6}
    forward = budget.compare_power(measured)
    backward = budget.compare_power(dict(reversed(measured.items())))
    # 60 nA of a 75 nA bound is further out than 50 nA of 67.5 nA
    assert budget.worst_block(forward).block == budget.worst_block(backward).block == "shared_ota"
    assert budget.worst_block(tuple(reversed(forward))).block == "shared_ota"


def test_worst_block_tie_goes_to_the_first_block_in_either_order():
    rows = budget.compare_power({**DESIGN, "rect_loop": 0.55e-6, "shared_ota": 0.55e-6})
    assert budget.worst_block(rows).block == "rect_loop"
    assert budget.worst_block(tuple(reversed(rows))).block == "rect_loop"


@pytest.mark.parametrize("measured", [
    {name: value for name, value in DESIGN.items() if name != "shared_ota"},
    {**DESIGN, "ramp": 1e-9},
    {**DESIGN, "reference": -1e-9},
    {**DESIGN, "reference": math.nan},
    {**DESIGN, "reference": "2.39u"},
    list(DESIGN.values()),
])
def test_power_refuses_garbled_measurements(measured):
    with pytest.raises(BudgetError):
        budget.compare_power(measured)


def test_power_refuses_a_part_on_no_block():
    parts = (*budget.POWER_BUDGET, budget.Part("ramp sources", "ramp", 12e-9))
    with pytest.raises(BudgetError, match="ramp"):
        budget.compare_power(dict(DESIGN), parts)
    with pytest.raises(BudgetError):
        budget.block_budget((budget.Part("reference", "reference", None),))


def test_worst_block_refuses_no_rows():
    with pytest.raises(BudgetError):
        budget.worst_block(())


# rect loop

def test_cmim_figures_by_hand(cmim):
    area, perimeter = cmim
    assert area == pytest.approx(1.5e-15) and perimeter == pytest.approx(0.04e-15)
    # 1.5 fF x 100 + 0.04 fF x 40
    assert budget.cmim(10, 10, area, perimeter) == pytest.approx(151.6e-15)


def test_rect_loop_margin_by_hand(typical, cmim):
    estimate = budget.rect_loop_margin(typical, *cmim)
    # C_D = 54 x 151.6 fF = 8.186 pF; gm = 400 nA / (1.36435 x 25.865 mV) = 11.335 uS
    assert estimate.hold == pytest.approx(8.1864e-12, rel=1e-6)
    assert estimate.unity == pytest.approx(11.335e-6 / 1.36435 / 8.1864e-12, rel=1e-3)
    # C_VGR = 2.74 pF + 4.058 pF of the 51.96 um plate + 179.1 um2 of stack at 2.283 fF/um2 = 7.207 pF
    assert estimate.load == pytest.approx(7.207e-12, rel=1e-3)
    assert estimate.pole == pytest.approx(300e-9 / 25.865e-3 / 7.207e-12, rel=1e-3)
    # unity / p2 = 0.6306, so the crossover lies at 0.5521 p2: 141.4 kHz and 90 - 28.9 degrees
    assert estimate.crossover == pytest.approx(141.4e3, rel=1e-3)
    assert estimate.margin == pytest.approx(61.10, abs=0.01)


def test_rect_loop_margin_at_code_0(typical, cmim):
    estimate = budget.rect_loop_margin(typical, *cmim, code=0)
    # no legs on VGR: 4.467 pF, p2 at 413 kHz, crossover at 0.3669 p2
    assert estimate.load == pytest.approx(4.467e-12, rel=1e-3)
    assert estimate.crossover == pytest.approx(151.6e3, rel=1e-3)
    assert estimate.margin == pytest.approx(69.85, abs=0.01)


@pytest.mark.parametrize("units", [27, 108])
def test_a_factor_of_2_in_the_hold_moves_the_margin_past_the_bound(typical, cmim, units):
    design = budget.rect_loop_margin(typical, *cmim)
    loop = dataclasses.replace(RectLoop(), hold=dataclasses.replace(RectLoop().hold, groups=(units,)))
    changed = budget.rect_loop_margin(typical, *cmim, loop=loop)
    assert abs(changed.margin - design.margin) > 10
    assert not budget.compare_loop(changed, design.margin, design.crossover).passed


@pytest.mark.parametrize("margin, crossover, passed", [
    (5.999, 1.0, True), (6.001, 1.0, False), (-5.999, 1.0, True), (-6.001, 1.0, False),
    (0, 1.1499, True), (0, 1.1501, False), (0, 0.8501, True), (0, 0.8499, False),
])
def test_loop_bounds(typical, cmim, margin, crossover, passed):
    estimate = budget.rect_loop_margin(typical, *cmim)
    result = budget.compare_loop(estimate, estimate.margin + margin, estimate.crossover * crossover)
    assert result.margin_difference == pytest.approx(margin, abs=1e-9)
    assert result.crossover_error == pytest.approx(crossover - 1, abs=1e-12)
    assert result.passed is passed


def test_loop_catches_a_swapped_sign(typical, cmim):
    estimate = budget.rect_loop_margin(typical, *cmim)
    # a return ratio of the wrong sign reads 180 degrees away
    assert not budget.compare_loop(estimate, estimate.margin - 180, estimate.crossover).passed


@pytest.mark.parametrize("change", [
    {"law": None}, {"law": "tt"}, {"code": 16}, {"code": 7.5}, {"iref": 0}, {"iref": math.nan},
    {"buffer": -300e-9}, {"legs": 0}, {"area": 0}, {"perimeter": -1e-17}, {"ramp_side": "51.96"},
])
def test_rect_loop_margin_refuses_garbled_inputs(typical, cmim, change):
    arguments = {"law": typical, "area": cmim[0], "perimeter": cmim[1], **change}
    with pytest.raises(BudgetError):
        budget.rect_loop_margin(**arguments)


def test_rect_loop_margin_refuses_a_law_with_n_below_1(typical, cmim):
    with pytest.raises(BudgetError, match="at least 1"):
        budget.rect_loop_margin(dataclasses.replace(typical, n=0.9), *cmim)


def test_rect_loop_margin_refuses_a_garbled_loop(typical, cmim):
    with pytest.raises(RuleError):
        budget.rect_loop_margin(typical, *cmim, loop=dataclasses.replace(RectLoop(), segments=0))


@pytest.mark.parametrize("margin, crossover", [(math.nan, 1e5), (None, 1e5), (56.5, 0), (56.5, -1e5), (56.5, "150k")])
def test_loop_comparison_refuses_garbled_measurements(typical, cmim, margin, crossover):
    estimate = budget.rect_loop_margin(typical, *cmim)
    with pytest.raises(BudgetError):
        budget.compare_loop(estimate, margin, crossover)
