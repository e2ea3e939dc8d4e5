import math

import pytest

from bazaarcells import spice
from bazaarcells.checks import reference as runner
from bazaarcells.checks.reference import STARTUP_FIGURES, mean_and_sigma, nearest_code, slowest_startup
from bazaarcells.fit import RESISTOR_CROSSINGS


def sweep(code, current):
    """I_REF over the eight trim codes, rising 6% a code as R1 loses a segment, with current at code."""
    return {f"iref_code{index}_na": current * 1.06 ** (index - code) for index in range(8)}


# the nearest trim code

# 2.5% off the design at the end of the trim, and code 1 or code 6 at least 3.3% off
@pytest.mark.parametrize("current", [410.0, 390.0], ids=["above", "below"])
@pytest.mark.parametrize("code", [0, 7])
def test_nearest_code_at_either_end_of_the_trim(code, current):
    assert nearest_code(sweep(code, current)) == (code, current)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_nearest_code_refuses_a_current_that_is_not_finite(value):
    currents = sweep(4, 400.0)
    currents["iref_code0_na"] = value
    with pytest.raises(spice.SpiceError, match="not finite"):
        nearest_code(currents)


# the sigma of the mismatch samples

def test_sigma_by_hand():
    # mean 402 nA, deviations -6, -2 and 8 nA: sigma = sqrt((36 + 4 + 64) / 2) = 7.2111 nA, 1.79381% of the mean
    mean, sigma = mean_and_sigma("iref_na", [396.0, 400.0, 410.0])
    assert mean == pytest.approx(402.0)
    assert sigma == pytest.approx(1.793806, rel=1e-6)


def test_sigma_does_not_depend_on_the_order():
    assert mean_and_sigma("iref_na", [410.0, 396.0, 400.0]) == pytest.approx((402.0, 1.793806), rel=1e-6)


@pytest.mark.parametrize("values, message", [
    ([], "two samples"),
    ([400.0], "two samples"),
    ([400.0, math.nan, 402.0], "not finite"),
    ([400.0, math.inf], "not finite"),
    ([-1.0, 0.5, 0.5], "mean of 0"),
    ([-400.0, -402.0], "mean of -401"),
], ids=["none", "one", "nan", "infinite", "zero mean", "negative mean"])
def test_sigma_refuses_garbled_samples(values, message):
    with pytest.raises(spice.SpiceError, match=message):
        mean_and_sigma("iref_na", values)


def test_mismatch_reads_every_sample(monkeypatch, tmp_path):
    outputs = iter(f"iref_na = {iref}\niramp_na = {iramp}\n" for iref, iramp in ((396, 56), (400, 57), (410, 58)))
    monkeypatch.setattr(spice, "run", lambda deck, folder, corner=None: next(outputs))
    spread = runner.mismatch(tmp_path, samples=3)
    mean, sigma, currents = spread["iref_na"]
    assert (mean, sigma) == pytest.approx((402.0, 1.793806), rel=1e-6)
    assert currents == [396.0, 400.0, 410.0]
    # mean 57 nA, sigma 1 nA
    mean, sigma, currents = spread["iramp_na"]
    assert (mean, sigma) == pytest.approx((57.0, 100 / 57), rel=1e-9)
    assert currents == [56.0, 57.0, 58.0]


# the slowest start-up

TIMES = (0.8, 1.5, 3.0, 12.0)


def turned(times, shift):
    return times[shift:] + times[:shift]


@pytest.mark.parametrize("times", [TIMES, TIMES[::-1]], ids=["rising", "falling"])
@pytest.mark.parametrize("shift", range(4))
def test_slowest_startup_in_either_order(times, shift):
    figures = dict(zip(STARTUP_FIGURES, turned(times, shift)), iref_na=400.0)
    assert slowest_startup(figures) == 12.0


def test_slowest_startup_needs_every_bench():
    figures = dict(zip(STARTUP_FIGURES, TIMES))
    del figures["startup_en_again_us"]
    with pytest.raises(KeyError, match="startup_en_again_us"):
        slowest_startup(figures)


def test_slowest_startup_refuses_a_time_that_is_not_finite():
    figures = dict(zip(STARTUP_FIGURES, (math.nan, *TIMES[1:])))
    with pytest.raises(spice.SpiceError, match="not finite"):
        slowest_startup(figures)


# the crossings study, with the benches' figures made up

def test_crossings_print_the_nearest_code_and_the_slowest_startup(monkeypatch, capsys, tmp_path):
    # each crossing has its slowest start-up on another bench, with the times rising and falling in turn,
    # and its nearest code at one end of the trim or the other
    startups, trims = {}, {}
    for index, corner in enumerate(RESISTOR_CROSSINGS):
        startups[corner.name] = dict(zip(STARTUP_FIGURES, turned(TIMES if index % 2 else TIMES[::-1], index)))
        trims[corner.name] = (7, 410.0) if index % 2 else (0, 390.0)

    def run(bench, corner, folder=None, cell=None):
        if bench == "reference.sp":
            return {"iref_na": 380.0, "bank_ratio_pct": 0.25}
        if bench == "reference_trim.sp":
            return sweep(*trims[corner.name])
        return startups[corner.name] if bench == "reference_enable.sp" else {}

    monkeypatch.setattr(runner, "run", run)
    runner.crossings(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(RESISTOR_CROSSINGS)
    for corner, line in zip(RESISTOR_CROSSINGS, lines[1:]):
        code, current = trims[corner.name]
        code4 = current * 1.06 ** (4 - code)
        assert line == (f"{corner.name:<14} {code4:12.1f} {(code4 / 400 - 1) * 100:+7.1f}% {code:13d} "
                        f"{current:11.1f} {(current / 400 - 1) * 100:+6.1f}% {0.25:9.2f}% {12.0:14.2f} us")
