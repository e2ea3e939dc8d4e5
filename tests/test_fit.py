import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from bazaarcells.fit import (
    FINGER_WIDTHS,
    FitError,
    capacitor_parameters,
    drain_factor,
    finger_factors,
    finger_lines,
    finger_name,
    fit_gate,
    fit_source,
    locked_corners,
    mismatch_parameters,
    read_sweep,
    thermal_voltage,
    weak_limit,
)
from bazaarcells.spice import Corner

from conftest import ROOT

CASES = Path(__file__).resolve().parent / "cases"

CELSIUS = 27
SQUARES = 20
SLOPE_FACTOR = 1.3
I0 = 1e-12
DIBL = 0.3

MODEL_FILES = {
    "fit_mismatch.txt": "sg13g2_moshv_mismatch.lib",
    "fit_corner_cap.txt": "cornerCAP.lib",
    "fit_capacitors.txt": "capacitors_mod.lib",
}


def gate_sweep(start, count, ripple=0.0):
    """Exponential gate sweep on a 2 mV grid, with ln(I) moved by +r, -r, -r, +r in turn."""
    thermal = thermal_voltage(CELSIUS)
    pattern = [ripple, -ripple, -ripple, ripple]
    gate = [start + 0.002 * k for k in range(count)]
    current = [SQUARES * I0 * math.exp(voltage / (SLOPE_FACTOR * thermal) + pattern[k % 4])
               for k, voltage in enumerate(gate)]
    return gate, current


def source_sweep(coefficient):
    thermal = thermal_voltage(CELSIUS)
    source = [0.005 * k for k in range(41)]
    current = [SQUARES * 2e-9 * math.exp(-coefficient * voltage / thermal) for voltage in source]
    return source, current


def drain_sweep(first=1, last=160):
    thermal = thermal_voltage(CELSIUS)
    drain = [0.005 * k for k in range(first, last + 1)]
    current = [-math.expm1(-voltage / thermal) * math.exp(DIBL * voltage) for voltage in drain]
    return drain, current


@pytest.fixture
def fake_kit(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for case, name in MODEL_FILES.items():
        shutil.copy(CASES / case, models / name)
    return SimpleNamespace(ngspice_dir=tmp_path)


# thermal voltage

@pytest.mark.parametrize("celsius, millivolts", [(27, 25.865), (-40, 20.091), (85, 30.863)])
def test_thermal_voltage(celsius, millivolts):
    assert thermal_voltage(celsius) == pytest.approx(millivolts * 1e-3, abs=0.5e-6)


def test_thermal_voltage_by_hand():
    assert thermal_voltage(27) == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-12)


# gate law

def test_gate_law_is_recovered():
    gate, current = gate_sweep(0.0, 501)
    current = [min(amps, SQUARES * 1e-6) for amps in current]
    law = fit_gate(gate, current, SQUARES, CELSIUS)
    assert law["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-9)
    assert law["i0"] == pytest.approx(I0, rel=1e-7)
    assert law["residual"] < 1e-9


@pytest.mark.parametrize("ripple", [0.0299, 0.0])
def test_residual_inside_the_bound_passes(ripple):
    gate, current = gate_sweep(0.18, 60, ripple)
    law = fit_gate(gate, current, SQUARES, CELSIUS)
    assert law["residual"] == pytest.approx(ripple, abs=1e-12)
    assert law["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-9)


def test_residual_past_the_bound_fails():
    gate, current = gate_sweep(0.18, 60, 0.0301)
    with pytest.raises(FitError, match="0.0301 RMS"):
        fit_gate(gate, current, SQUARES, CELSIUS)


def test_twenty_points_suffice():
    gate, current = gate_sweep(0.18, 20)
    assert fit_gate(gate, current, SQUARES, CELSIUS)["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-9)


def test_nineteen_points_fail():
    gate, current = gate_sweep(0.18, 19)
    with pytest.raises(FitError, match="only 19 points"):
        fit_gate(gate, current, SQUARES, CELSIUS)


def test_falling_current_fails():
    gate, current = gate_sweep(0.18, 60)
    with pytest.raises(FitError, match="falls"):
        fit_gate(gate, current[::-1], SQUARES, CELSIUS)


def test_unequal_gate_and_current_lists_fail():
    gate, current = gate_sweep(0.18, 60)
    with pytest.raises(FitError, match="60 voltages and 59 currents"):
        fit_gate(gate, current[:-1], SQUARES, CELSIUS)


def test_currents_at_or_below_zero_are_left_out():
    gate, current = gate_sweep(0.18, 60)
    gate = [0.176, 0.178] + gate
    current = [0.0, -1e-12] + current
    law = fit_gate(gate, current, SQUARES, CELSIUS, window=(0.0, 30e-9))
    assert law["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-9)
    assert law["residual"] < 1e-9


# 10 points at 0.099 nA per square below the law, or at 30.3 nA per square above it
@pytest.mark.parametrize("start, density", [(0.0, 0.099e-9), (0.3, 30.3e-9)])
def test_points_just_outside_the_window_are_left_out(start, density):
    gate, current = gate_sweep(0.18, 60)
    off_line = sorted(zip([start + 0.002 * k for k in range(10)], [density * SQUARES] * 10))
    points = sorted(list(zip(gate, current)) + off_line)
    law = fit_gate([voltage for voltage, _ in points], [amps for _, amps in points], SQUARES, CELSIUS)
    assert law["n"] == pytest.approx(SLOPE_FACTOR, rel=1e-9)
    assert law["residual"] < 1e-9


# weak inversion limit

def test_weak_limit_is_at_inversion_coefficient_one_tenth():
    thermal = thermal_voltage(CELSIUS)
    specific = 300e-9
    gate, current = [], []
    for k in range(1401):
        coefficient = 10 ** (-5 + k / 200)
        root = math.sqrt(1 + 4 * coefficient)
        gate.append(SLOPE_FACTOR * thermal * (root + math.log(root - 1)) + 0.4)
        current.append(coefficient * specific * SQUARES)
    limit = weak_limit(gate, current, SQUARES, SLOPE_FACTOR, CELSIUS)
    assert limit == pytest.approx(0.1 * specific, rel=0.03)


@pytest.mark.parametrize("floor_first", [True, False])
def test_leakage_floor_is_not_the_end_of_weak_inversion(floor_first):
    # a flat leakage floor, then the law's slope, then a bend at 100 nA per square;
    # the limit is the bend, wherever the floor lies along the sweep
    thermal = thermal_voltage(CELSIUS)
    slope = 1 / (SLOPE_FACTOR * thermal)
    gate = [0.002 * k for k in range(501)]
    law = [1e-9 * SQUARES * math.exp(slope * (voltage - 0.5)) for voltage in gate]
    bend = [min(amps, 100e-9 * SQUARES * (1 + 0.25 * math.log(amps / (100e-9 * SQUARES))))
            if amps > 100e-9 * SQUARES else amps for amps in law]
    floor = 1e-14 * SQUARES
    current = [max(amps, floor) if floor_first else amps for amps in bend]
    limit = weak_limit(gate, current, SQUARES, SLOPE_FACTOR, CELSIUS)
    assert limit == pytest.approx(100e-9, rel=0.05)


# ln(I) rises at 1 / (n UT) up to point 50 (30 nA per square) and slower after it, so the local
# slope at point 50 is the mean of the two; the floor is 1 / (0.5 + sqrt(0.35)) = 0.91608 of 1 / (n UT)
@pytest.mark.parametrize("share, point", [(0.999, 50), (1.001, 51)])
def test_weak_limit_is_the_first_point_under_the_floor(share, point):
    slope = 1 / (SLOPE_FACTOR * thermal_voltage(CELSIUS))
    after = (2 * share * 0.91608 - 1) * slope
    gate = [0.002 * k for k in range(101)]
    densities = [30e-9 * math.exp((slope if k <= 50 else after) * 0.002 * (k - 50)) for k in range(101)]
    limit = weak_limit(gate, [density * SQUARES for density in densities], SQUARES, SLOPE_FACTOR, CELSIUS)
    assert limit == pytest.approx(densities[point], rel=1e-12)


def test_pure_exponential_never_leaves_weak_inversion():
    gate, current = gate_sweep(0.0, 501)
    with pytest.raises(FitError, match="never leaves weak inversion"):
        weak_limit(gate, current, SQUARES, SLOPE_FACTOR, CELSIUS)


def test_two_point_gate_sweep_fails():
    with pytest.raises(FitError):
        weak_limit([0.1, 0.2], [1e-9, 2e-9], SQUARES, SLOPE_FACTOR, CELSIUS)


# source coefficient

@pytest.mark.parametrize("coefficient", [0.501, 1.0, 1.499])
def test_source_coefficient_is_recovered(coefficient):
    source, current = source_sweep(coefficient)
    assert fit_source(source, current, CELSIUS) == pytest.approx(coefficient, rel=1e-9)


@pytest.mark.parametrize("coefficient", [0.499, 1.501])
def test_source_coefficient_out_of_range_fails(coefficient):
    source, current = source_sweep(coefficient)
    with pytest.raises(FitError, match="outside 0.5 to 1.5"):
        fit_source(source, current, CELSIUS)


@pytest.mark.parametrize("amps", [0.0, -1e-12])
def test_source_current_at_or_below_zero_fails(amps):
    source, current = source_sweep(1.0)
    current[10] = amps
    with pytest.raises(FitError, match="at or below zero"):
        fit_source(source, current, CELSIUS)


def test_one_point_source_sweep_fails():
    with pytest.raises(FitError):
        fit_source([0.1], [1e-9], CELSIUS)


def test_constant_source_sweep_fails():
    with pytest.raises(FitError, match="not 1"):
        fit_source([0.1] * 5, [1e-9, 2e-9, 3e-9, 4e-9, 5e-9], CELSIUS)


# drain factor

def test_drain_factor_leaves_the_barrier_term():
    drain, current = drain_sweep()
    voltages, factors = drain_factor(drain, current, CELSIUS)
    assert voltages == drain[:80]
    assert voltages[-1] == pytest.approx(0.4)
    assert factors == pytest.approx([math.exp(DIBL * (voltage - 0.2)) for voltage in voltages], rel=1e-9)


def test_drain_sweep_ending_at_the_top_passes():
    drain, current = drain_sweep(last=80)
    voltages, _ = drain_factor(drain, current, CELSIUS)
    assert len(voltages) == 80


def test_drain_sweep_short_of_the_top_fails():
    drain, current = drain_sweep(last=79)
    with pytest.raises(FitError, match="does not reach 0.4 V"):
        drain_factor(drain, current, CELSIUS)


def test_drain_sweep_without_the_reference_fails():
    drain, current = drain_sweep(first=41)
    with pytest.raises(FitError, match="drain sweep: .* outside"):
        drain_factor(drain, current, CELSIUS)


@pytest.mark.parametrize(
    "index, amps, message",
    [
        (59, 0.0, "at or below zero"),
        (59, -1e-12, "at or below zero"),
        (39, 0.0, "no current at 0.2 V"),
    ],
)
def test_drain_current_at_or_below_zero_fails(index, amps, message):
    drain, current = drain_sweep()
    current[index] = amps
    with pytest.raises(FitError, match=message):
        drain_factor(drain, current, CELSIUS)


# finger widths

FIGURES = {"vfinger_10#branch": -1.0e-7, "vfinger_5#branch": -0.52e-7, "vfinger_20#branch": -1.9e-7}


def test_finger_factors_by_hand():
    assert finger_factors(FIGURES, [5, 20]) == pytest.approx([1.04, 0.95], rel=1e-12)


@pytest.mark.parametrize("key", ["vfinger_10#branch", "vfinger_20#branch"])
def test_missing_finger_current_fails(key):
    figures = {name: amps for name, amps in FIGURES.items() if name != key}
    with pytest.raises(FitError, match=key):
        finger_factors(figures, [5, 20])


@pytest.mark.parametrize("key", ["vfinger_10#branch", "vfinger_5#branch"])
def test_finger_current_of_wrong_sign_fails(key):
    figures = dict(FIGURES, **{key: -FIGURES[key]})
    with pytest.raises(FitError, match="carries no current"):
        finger_factors(figures, [5, 20])


def test_finger_lines_name_each_width_once():
    text = finger_lines(FINGER_WIDTHS)
    lines = text.splitlines()
    assert len(lines) == 2 * len(FINGER_WIDTHS)
    for width in FINGER_WIDTHS:
        assert text.count(f" w={width:g}u ") == 1
        assert text.count(f"v{finger_name(width)} ") == 1
    assert "vfinger_10 dfinger_10 0 0.2" in lines
    assert "xfinger_10 dfinger_10 g 0 0 sg13_hv_nmos w=10u l={length} ng=1" in lines


def test_fractional_finger_name():
    assert finger_name(7.5) == "finger_7_5"
    assert finger_name(10.0) == "finger_10"


# locked corners

LIMITS = """
kind = "analog"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 2.97
temp = 85
res = "wcs"
cap = "bcs"
"""


def test_corners_are_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    assert locked_corners(path) == [
        Corner("typical", "tt", 3.3, 27.0),
        Corner("slow_hot", "ss", 2.97, 85.0, "wcs", "bcs"),
    ]


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "cannot read"),
        ("[[corner]\nname = ", "cannot read"),
        ('kind = "analog"\n', "cannot read"),
        ("corner = []\n", "names no corner"),
        (LIMITS.replace('process = "ss"\n', ""), "cannot read"),
        (LIMITS.replace("vdd = 3.3", 'vdd = "high"'), "cannot read"),
    ],
    ids=["missing", "garbled", "no_table", "empty", "no_process", "word_vdd"],
)
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(FitError, match=message):
        locked_corners(path)


def test_signoff_corners():
    corners = locked_corners(ROOT / "signoff" / "stimulator.limits.toml")
    assert [corner.name for corner in corners] == ["tt", "slow_hot", "fast_cold"]
    assert [corner.process for corner in corners] == ["tt", "ss", "ff"]


# model parameters

def test_mismatch_parameters(fake_kit):
    assert mismatch_parameters(fake_kit) == pytest.approx({
        "nmos_threshold": 0.011,
        "nmos_mobility": 0.006,
        "pmos_threshold": 0.0055,
        "pmos_mobility": 0.0033,
    })


def test_capacitor_parameters(fake_kit):
    assert capacitor_parameters(fake_kit) == pytest.approx({
        "area_typ": 2.0e-15,
        "area_bcs": 1.6e-15,
        "area_wcs": 2.4e-15,
        "perimeter": 5e-17,
    }, rel=1e-12)


@pytest.mark.parametrize("parameter", ["sg13g2_hv_nmos_delvto_mm", "sg13g2_hv_pmos_factuo_mm"])
def test_missing_mismatch_parameter_fails(fake_kit, parameter):
    path = fake_kit.ngspice_dir / "models" / MODEL_FILES["fit_mismatch.txt"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if parameter not in line))
    with pytest.raises(FitError, match=parameter):
        mismatch_parameters(fake_kit)


def test_missing_mismatch_file_fails(fake_kit):
    (fake_kit.ngspice_dir / "models" / MODEL_FILES["fit_mismatch.txt"]).unlink()
    with pytest.raises(FitError, match="sg13g2_moshv_mismatch.lib is missing"):
        mismatch_parameters(fake_kit)


@pytest.mark.parametrize(
    "case, old, new, message",
    [
        ("fit_corner_cap.txt", ".param cap_carea = 0.8*2.0E-15\n", "", "cap_bcs"),
        ("fit_corner_cap.txt", ".LIB cap_wcs\n", ".LIB cap_worst\n", "cap_wcs"),
        ("fit_capacitors.txt", " CJSW=50E-18", "", "CJSW"),
    ],
)
def test_missing_capacitor_parameter_fails(fake_kit, case, old, new, message):
    path = fake_kit.ngspice_dir / "models" / MODEL_FILES[case]
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(FitError, match=message):
        capacitor_parameters(fake_kit)


@pytest.mark.parametrize("case, message", [("fit_corner_cap.txt", "cornerCAP.lib is missing"),
                                           ("fit_capacitors.txt", "capacitors_mod.lib is missing")])
def test_missing_capacitor_file_fails(fake_kit, case, message):
    (fake_kit.ngspice_dir / "models" / MODEL_FILES[case]).unlink()
    with pytest.raises(FitError, match=message):
        capacitor_parameters(fake_kit)


@pytest.mark.parametrize(
    "case, old, new, read",
    [
        ("fit_mismatch.txt", "= 0.011", "= 0.0.11", mismatch_parameters),
        ("fit_corner_cap.txt", "0.8*2.0E-15", "0.8**2.0E-15", capacitor_parameters),
    ],
)
def test_garbled_model_number_fails(fake_kit, case, old, new, read):
    path = fake_kit.ngspice_dir / "models" / MODEL_FILES[case]
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(FitError):
        read(fake_kit)


def test_real_kit_parameters(kit):
    mismatch = mismatch_parameters(kit)
    assert mismatch["nmos_threshold"] == pytest.approx(0.007)
    assert mismatch["pmos_threshold"] == pytest.approx(0.0045)
    capacitor = capacitor_parameters(kit)
    assert capacitor["area_typ"] == pytest.approx(1.5e-15)
    assert capacitor["area_bcs"] == pytest.approx(0.9 * 1.5e-15)
    assert capacitor["area_wcs"] == pytest.approx(1.1 * 1.5e-15)
    assert capacitor["perimeter"] == pytest.approx(4e-17)


# sweep files

def test_read_sweep():
    x, y = read_sweep(CASES / "waveform_single.txt")
    assert x == [0.0, 1e-6, 2e-6, 3e-6]
    assert y == [1e-3, 2e-3, 2e-3, 0.0]


@pytest.mark.parametrize("name", ["waveform_word.txt", "waveform_pair.txt", "waveform_absent.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(FitError, match="sweep"):
        read_sweep(CASES / name)
