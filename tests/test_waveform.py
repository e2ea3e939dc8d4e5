import math
from pathlib import Path

import pytest

from bazaarcells.waveform import WaveformError, integrate, read_wrdata, value_at

CASES = Path(__file__).resolve().parent / "cases"

TIMES = [0.0, 1.0, 3.0, 4.0]
PLATEAU = [0.0, 2.0, 2.0, 0.0]


@pytest.mark.parametrize(
    "times, values, area",
    [
        (TIMES, PLATEAU, 6.0),
        (TIMES, [-value for value in PLATEAU], -6.0),
        ([0.0, 1.0, 2.0], [0.0, 3.0, 0.0], 3.0),
        ([0.0, 1.0, 2.0], [1.0, -1.0, 1.0], 0.0),
    ],
)
def test_piecewise_linear_integral_is_exact(times, values, area):
    assert integrate(times, values) == pytest.approx(area, abs=1e-12)


@pytest.mark.parametrize(
    "start, stop, area",
    [
        (0.0, 4.0, 6.0),
        (0.5, 3.5, 5.5),
        (0.25, 0.75, 0.5),
        (1.5, 2.5, 2.0),
        (3.0, 3.5, 0.75),
    ],
)
def test_window_ends_are_interpolated(start, stop, area):
    assert integrate(TIMES, PLATEAU, start, stop) == pytest.approx(area, abs=1e-12)


def test_square_law_integral():
    times = [k / 1000 for k in range(1001)]
    values = [time**2 for time in times]
    assert abs(integrate(times, values) - 1 / 3) < 1e-6


@pytest.mark.parametrize(
    "times, values, start, stop, message",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], None, None, "3 times against 2 values"),
        ([0.0], [1.0], None, None, "at least two points"),
        ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 1.0, 0.0], None, None, "do not rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], None, None, "do not rise"),
        ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], None, None, "not finite"),
        ([0.0, 1.0, 2.0], [0.0, math.inf, 0.0], None, None, "not finite"),
        ([0.0, 1.0, math.inf], [0.0, 1.0, 0.0], None, None, "not finite"),
        (TIMES, PLATEAU, 1.0, 1.0, "is empty"),
        (TIMES, PLATEAU, 3.0, 1.0, "is empty"),
        (TIMES, PLATEAU, -0.001, 2.0, "outside"),
        (TIMES, PLATEAU, 1.0, 4.001, "outside"),
        (TIMES, PLATEAU, 5.0, 6.0, "outside"),
    ],
    ids=["unequal", "one_point", "equal_times", "falling_times", "nan", "inf", "inf_time",
         "empty_window", "reversed_window", "early_start", "late_stop", "window_past_end"],
)
def test_bad_waveform_or_window_fails(times, values, start, stop, message):
    with pytest.raises(WaveformError, match=message):
        integrate(times, values, start, stop)


@pytest.mark.parametrize("time, value", [(0.0, 0.0), (0.5, 1.0), (2.0, 2.0), (3.5, 1.0), (4.0, 0.0)])
def test_value_at(time, value):
    assert value_at(TIMES, PLATEAU, time) == pytest.approx(value, abs=1e-12)


@pytest.mark.parametrize("time", [-1e-9, 4.000001, math.nan])
def test_value_outside_the_waveform_fails(time):
    with pytest.raises(WaveformError, match="outside"):
        value_at(TIMES, PLATEAU, time)


def test_value_of_one_point_waveform_fails():
    with pytest.raises(WaveformError):
        value_at([1.0], [2.0], 1.0)


def test_read_one_vector():
    scale, (values,) = read_wrdata(CASES / "waveform_single.txt")
    assert scale == [0.0, 1e-6, 2e-6, 3e-6]
    assert values == [1e-3, 2e-3, 2e-3, 0.0]


def test_read_two_vectors():
    scale, columns = read_wrdata(CASES / "waveform_pair.txt", vectors=2)
    assert scale == [0.0, 1e-6, 2e-6]
    assert columns == [[1.0, 2.0, 3.0], [-1.0, -2.0, -3.0]]


@pytest.mark.parametrize(
    "name, vectors, message",
    [
        ("waveform_absent.txt", 1, "is missing"),
        ("waveform_word.txt", 1, ":1: not a number"),
        ("waveform_columns.txt", 1, ":2: expected 2 finite numbers"),
        ("waveform_pair.txt", 1, ":1: expected 2 finite numbers"),
        ("waveform_single.txt", 2, ":1: expected 4 finite numbers"),
        ("waveform_infinite.txt", 1, ":2: expected 2 finite numbers"),
        ("waveform_scales.txt", 2, ":2: the vectors do not share one scale"),
        ("waveform_falling.txt", 1, "does not rise"),
        ("waveform_equal.txt", 1, "does not rise"),
        ("waveform_one_point.txt", 1, "holds 1 points"),
    ],
)
def test_bad_wrdata_fails(name, vectors, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, vectors)
