import dataclasses
import math
import re

import pytest

from bazaarcells import sizing, spice
from bazaarcells.checks import charge as charge_check
from bazaarcells.checks import stack as stack_check
from bazaarcells.checks.verdict import judge, over_bound
from bazaarcells.fit import RESISTOR_CROSSINGS, TABLE, locked_corners
from bazaarcells.sizing import SizingError
from bazaarcells.waveform import integrate
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def table():
    return sizing.read_table()


def ideal_law(law, barrier_slope=0.0):
    """The law with the body and drain terms of the textbook weak-inversion model.

    barrier_slope adds exp(slope * (VDS - 0.2)) to the drain term.
    """
    voltages = tuple(0.005 * k for k in range(1, 81))
    return dataclasses.replace(
        law, source_coefficient=1.0, drain_voltage=voltages,
        drain_factor=tuple(math.exp(barrier_slope * (voltage - 0.2)) for voltage in voltages),
        finger_width=(5.0, 20.0), finger_factor=(1.0, 1.0))


# the paper's laws

def test_subthreshold_current_by_hand():
    # 1e-15 * 100 * exp(0.5 / (1.4 * 25.865 mV))
    assert sizing.subthreshold_current(1e-15, 100, 0.5, 1.4) == pytest.approx(9.9252e-8, rel=1e-4)
    assert sizing.subthreshold_current(1e-15, 100, -0.5, 1.4) == pytest.approx(1e-26 / 9.9252e-8, rel=1e-4)


def test_gate_voltage_inverts_the_current(table):
    # n UT = 1.4 * 25.865 mV = 36.211 mV; 100 nA is 1e6 and 10 nA 1e5 times I0 W/L = 100 fA,
    # so the gates are 36.211 mV * 13.8155 and 36.211 mV * 11.5129
    law = dataclasses.replace(table.law("tt"), n=1.4, i0=1e-15, temp=27.0)
    assert law.gate_voltage(100, 100e-9) == pytest.approx(0.50027, abs=1e-5)
    assert law.gate_voltage(100, 10e-9) == pytest.approx(0.41689, abs=1e-5)
    assert law.current(100, 0.50027) == pytest.approx(100e-9, rel=1e-4)


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan])
def test_gate_voltage_refuses_a_current_that_is_not_positive(table, current):
    with pytest.raises(SizingError):
        table.law("tt").gate_voltage(5100, current)


def test_ramp_voltage_by_hand():
    # 0.4 V + 6 nA * 100 us / 4 pF
    assert sizing.ramp_voltage(0.4, 6e-9, 4e-12, 100e-6) == pytest.approx(0.55)
    assert sizing.ramp_voltage(0.4, -6e-9, 4e-12, 100e-6) == pytest.approx(0.25)
    assert sizing.ramp_voltage(0.4, 6e-9, 4e-12, 0.0) == pytest.approx(0.4)


@pytest.mark.parametrize("time, capacitance", [(-1e-9, 4e-12), (100e-6, 0.0), (100e-6, -4e-12)])
def test_ramp_voltage_refuses(time, capacitance):
    with pytest.raises(SizingError):
        sizing.ramp_voltage(0.4, 6e-9, capacitance, time)


def test_charge_by_hand():
    assert sizing.charge(100e-6, 100e-6) == pytest.approx(10e-9)


@pytest.mark.parametrize("time", [0.0, -100e-6])
def test_charge_refuses_a_time_that_is_not_positive(time):
    with pytest.raises(SizingError, match="time"):
        sizing.charge(100e-6, time)


def test_pulse_charge_by_hand():
    # 100 uA * (10 us e^-4.2 + 2 * 100 us (1 - e^-4.2) / 4.2 + 100 us)
    assert sizing.pulse_charge(100e-6, 4.2, 100e-6, 100e-6, 100e-6, 10e-6) == pytest.approx(1.47055e-8, rel=1e-5)
    assert sizing.pulse_charge(100e-6, 4.2, 100e-6, 100e-6, 100e-6, 10e-6, code=1) == pytest.approx(
        1.47055e-8 / 15, rel=1e-5)
    assert sizing.pulse_charge(100e-6, 4.2, 100e-6, 100e-6, 100e-6, 0.0, code=0) == 0.0


def test_pulse_charge_against_an_integrated_waveform():
    full, efolds, arm, phase = 100e-6, 4.2, 10e-6, 100e-6
    times, current = [], []
    steps = 2000
    for k in range(steps + 1):
        time = arm + phase * k / steps
        times.append(time)
        current.append(full * math.exp(-efolds * (1 - k / steps)))
    rise = integrate(times, current)
    expected = sizing.pulse_charge(full, efolds, phase, phase, phase, arm)
    integrated = full * math.exp(-efolds) * arm + 2 * rise + full * phase
    assert integrated == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("code", [-1, 16, 7.0, True, None])
def test_pulse_charge_refuses_a_code_outside_0_to_15(code):
    with pytest.raises(SizingError, match="code"):
        sizing.pulse_charge(100e-6, 4.2, 100e-6, 100e-6, 100e-6, 10e-6, code=code)


# 100 uA * (10 us e^-4.2 + 2 * 100 us (1 - e^-4.2) / 4.2 + 100 us) at code 15, nothing at code 0
@pytest.mark.parametrize("code, charge", [(0, 0.0), (15, 1.47055e-8)])
def test_pulse_charge_takes_the_end_codes(code, charge):
    assert sizing.pulse_charge(100e-6, 4.2, 100e-6, 100e-6, 100e-6, 10e-6, code=code) == pytest.approx(
        charge, rel=1e-5)


@pytest.mark.parametrize("times", [
    (0.0, 100e-6, 100e-6, 10e-6), (100e-6, -1e-6, 100e-6, 10e-6),
    (100e-6, 100e-6, 0.0, 10e-6), (100e-6, 100e-6, 100e-6, -1e-9),
])
def test_pulse_charge_refuses_a_time_out_of_range(times):
    rise, rect, fall, arm = times
    with pytest.raises(SizingError, match="time"):
        sizing.pulse_charge(100e-6, 4.2, rise, rect, fall, arm)


@pytest.mark.parametrize("efolds", [0.0, -1.0])
def test_pulse_charge_refuses_a_swing_that_is_not_positive(efolds):
    with pytest.raises(SizingError, match="swing"):
        sizing.pulse_charge(100e-6, efolds, 100e-6, 100e-6, 100e-6)


# output array

def test_output_array_of_the_channel(table):
    array = sizing.output_array(100e-6, 1250, table=table)
    assert array.unit_fingers == 17
    assert array.squares == pytest.approx(5100)
    assert array.gate_area == pytest.approx(1275)
    assert array.lsb == pytest.approx(6.6667e-6, rel=1e-4)
    # tt of the table: n = 1.36435, so n UT = 35.289 mV, I0 = 2.43134 fA and the weak limit 39.712 nA
    # 0.1 * 100 uA / 5100 / 39.712 nA
    assert array.inversion["tt"] == pytest.approx(0.049375, rel=1e-4)
    # 35.289 mV * ln(100 uA / (2.43134 fA * 5100)) = 35.289 mV * ln(8.0646e6)
    assert array.gate_voltage["tt"] == pytest.approx(0.56120, abs=1e-5)
    # hypot(7 mV / sqrt(1275) / 35.289 mV, 0.5% / sqrt(1275))
    assert array.sigma("tt", table) == pytest.approx(0.0055570, rel=5e-5)


# 15 units of 5 um2 fingers: 1230 um2 is 16.4 fingers a unit and 1245 um2 is 16.6
@pytest.mark.parametrize("area, fingers", [(1230, 16), (1245, 17)])
def test_output_array_rounds_to_whole_fingers(table, area, fingers):
    assert sizing.output_array(100e-6, area, table=table).unit_fingers == fingers


def test_output_array_just_each_side_of_weak_inversion(table):
    least = sizing.least_array_area(100e-6, table=table)
    finger = 15 * table.finger_width * table.length
    fingers = math.ceil(least / finger)
    sizing.output_array(100e-6, fingers * finger, table=table)
    with pytest.raises(SizingError, match="cannot stay in weak inversion"):
        sizing.output_array(100e-6, (fingers - 1) * finger, table=table)


@pytest.mark.parametrize("corners", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_least_array_area_takes_the_worst_corner_in_any_order(table, corners):
    worst = min(table.law(name).weak_limit for name in corners)
    assert worst == table.law("fast_cold").weak_limit
    assert sizing.least_array_area(100e-6, corners, table) == pytest.approx(100e-6 / worst * 0.25)
    assert sizing.least_array_area(100e-6, ("tt",), table) < sizing.least_array_area(100e-6, corners, table)


@pytest.mark.parametrize("corners", [("tt", "fast_cold"), ("fast_cold", "tt")])
def test_output_array_names_the_corner_that_leaves_weak_inversion(table, corners):
    area = (sizing.least_array_area(100e-6, ("tt",), table) + sizing.least_array_area(100e-6, corners, table)) / 2
    with pytest.raises(SizingError, match="at fast_cold"):
        sizing.output_array(100e-6, area, corners=corners, table=table)


@pytest.mark.parametrize("current, area", [(0.0, 1250), (-1e-6, 1250), (100e-6, 0.0), (100e-6, -5.0)])
def test_output_array_refuses_values_that_are_not_positive(table, current, area):
    with pytest.raises(SizingError):
        sizing.output_array(current, area, table=table)


# ramp (finding R15)

def test_ramp_of_the_channel_by_hand(table):
    # one 10 um unit: 100 um2 * 1.5 fF/um2 + 40 um * 0.04 fF/um; 4 pF takes 26.4 units
    assert sizing.cmim_unit(10, table=table) == pytest.approx(151.6e-15)
    ramp = sizing.ramp(table=table)
    assert ramp.units == 27
    assert ramp.capacitance("typ", table) == pytest.approx(27 * 151.6e-15)
    # the area term moves by 10% at bcs and wcs, the perimeter term stays
    assert ramp.capacitance("bcs", table) == pytest.approx(27 * 136.6e-15)
    assert ramp.capacitance("wcs", table) == pytest.approx(27 * 166.6e-15)
    assert ramp.efolds(table.law("tt"), table=table) == pytest.approx(4.0)
    # 4 e-folds of n UT = 35.29 mV is 141.2 mV; 141.2 mV * 4.0932 pF / 100 us = 5.78 nA
    assert ramp.swing(table.law("tt"), table=table) == pytest.approx(0.1412, abs=1e-4)
    assert ramp.current(table.law("tt")) == pytest.approx(5.778e-9, rel=1e-3)


# R1 is 17 segments of 20.975 um by 0.5 um at code 4: 260, 286 or 234 Ohm per square over
# 0.512 um of width, times 1 + 1.7e-4 dT + 4e-7 dT^2, plus two heads of 35 Ohm um / 0.5 um
# times 1 - 9.5e-4 dT; C is 27 units of 151.6, 166.6 or 136.6 fF
@pytest.mark.parametrize("corner, res, cap, r1, capacitance", [
    ("tt", "typ", "typ", 17 * (260 * 20.975 / 0.512 + 140), 27 * 151.6e-15),
    ("slow_hot", "wcs", "wcs", 17 * (286 * 20.975 / 0.512 * 1.011206 + 140 * 0.9449), 27 * 166.6e-15),
    ("fast_cold", "bcs", "bcs", 17 * (234 * 20.975 / 0.512 * 0.990406 + 140 * 1.06365), 27 * 136.6e-15),
])
def test_ramp_efolds_against_k_ln8_t_over_r1_c_by_hand(table, corner, res, cap, r1, capacitance):
    ramp = sizing.ramp(table=table)
    law = table.law(corner)
    assert ramp.r1.value(ramp.r1.mid_code, res, law.temp) == pytest.approx(r1, rel=1e-4)
    assert ramp.capacitance(cap, table) == pytest.approx(capacitance, rel=1e-6)
    # the pair's drain factor puts n UT times 2.042 to 2.045 across R1, not ln 8 = 2.079
    by_hand = ramp.ratio * math.log(8) * 100e-6 / (r1 * capacitance)
    assert ramp.efolds(law, res, cap, table=table) == pytest.approx(by_hand, rel=0.025)


def test_ramp_efolds_at_the_corners_and_crossings(table):
    ramp = sizing.ramp(table=table)
    rows = {row[0]: row for row in sizing.ramp_rows(ramp, locked_corners() + list(RESISTOR_CROSSINGS), table)}
    assert set(rows) == {"tt", "slow_hot", "fast_cold", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"}
    efolds = {name: row[5] for name, row in rows.items()}
    assert efolds["tt"] == pytest.approx(4.0)
    assert efolds["slow_hot"] == pytest.approx(3.28, abs=0.01)
    assert efolds["fast_cold"] == pytest.approx(4.97, abs=0.01)
    # the highest rise start, which sets the code 1 settling of the arm, stays at 5 e-folds
    assert max(efolds.values()) == pytest.approx(4.97, abs=0.01)
    assert min(efolds.values()) == pytest.approx(3.28, abs=0.01)
    # a current flat in temperature would start 5.76 e-folds down at fast_cold
    assert rows["fast_cold"][6] == pytest.approx(5.76, abs=0.01)
    assert rows["tt"][6] == pytest.approx(4.0)


def test_ramp_takes_whole_units_just_each_side_of_a_step(table):
    unit = sizing.cmim_unit(10, table=table)
    assert sizing.ramp(capacitance=26 * unit, table=table).units == 26
    assert sizing.ramp(capacitance=26.001 * unit, table=table).units == 27


def test_ramp_ratio_scales_with_the_swing_asked_for(table):
    assert sizing.ramp(efolds=8.0, table=table).ratio == pytest.approx(2 * sizing.ramp(table=table).ratio)


@pytest.mark.parametrize("efolds, period, capacitance", [
    (0.0, 100e-6, 4e-12), (-4.0, 100e-6, 4e-12), (4.0, 0.0, 4e-12), (4.0, -1e-6, 4e-12), (4.0, 100e-6, 0.0),
])
def test_ramp_refuses(table, efolds, period, capacitance):
    with pytest.raises(SizingError):
        sizing.ramp(efolds, period, capacitance, table=table)


def test_ramp_refuses_an_unknown_capacitor_corner(table):
    with pytest.raises(SizingError, match="slowest"):
        sizing.ramp(table=table).swing(table.law("tt"), cap_corner="slowest", table=table)


def test_ramp_refuses_an_unknown_resistor_corner(table):
    with pytest.raises(SizingError, match="slowest"):
        sizing.ramp(table=table).current(table.law("tt"), res_corner="slowest")


def test_law_for_a_corner_takes_its_process_and_temperature(table):
    hot = spice.Corner("hot", "ss", 3.63, 85, "bcs", "bcs")
    assert sizing.law_for(hot, table).name == "slow_hot"
    assert sizing.law_for(spice.Corner("cold", "ss", 3.3, -40), table).name == "slow_cold"
    with pytest.raises(SizingError, match="tt at 85 C"):
        sizing.law_for(spice.Corner("nokit_hot", "tt", 3.3, 85), table)


def test_ramp_table_prints_every_case(capsys):
    assert sizing.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    cases = [line.split()[0] for line in lines[2:]]
    assert cases == ["tt", "slow_hot", "fast_cold", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
    assert lines[2].split()[5:] == ["4.00", "4.00"]


def test_ramp_table_fails_on_a_garbled_table(monkeypatch, capsys):
    monkeypatch.setattr(sizing, "default_table", lambda: sizing.read_table(CASES / "sizing_garbled.toml"))
    assert sizing.main([]) == 1
    assert "cannot read the sizing table" in capsys.readouterr().err


# reference stack (finding R1)

@pytest.mark.parametrize("segments", [1, 3, 6])
def test_stack_of_the_textbook_law_is_one_long_device(table, segments):
    law = ideal_law(table.law("tt"))
    assert sizing.stack_share(law, segments) == pytest.approx(1 / segments, rel=1e-3)
    ratio = sizing.stack_ratio(law, (170, 17, 0.5), (70, 7, 0.5), segments)
    assert ratio == pytest.approx(segments * 170 / 70, rel=1e-3)


def test_drain_pull_raises_the_ratio_above_the_textbook_value(table):
    law = table.law("tt")
    assert sizing.stack_ratio(ideal_law(law, 0.5), (170, 17, 0.5), (70, 7, 0.5), 6) > 6 * 170 / 70 * 1.01
    assert sizing.stack_ratio(ideal_law(law, -0.5), (170, 17, 0.5), (70, 7, 0.5), 6) < 6 * 170 / 70 / 1.01


def test_reference_stack_is_set_for_its_target_at_tt(table):
    stack = sizing.reference_stack(17, table=table)
    assert stack.ratio["tt"] == pytest.approx(16, rel=2e-3)
    assert stack.segments == 6
    assert stack.segment_width / stack.segment_fingers == pytest.approx(9.37, abs=0.05)
    assert set(stack.ratio) == set(sizing.LOCKED + sizing.CROSSINGS)
    assert stack.ratio["fast_cold"] > stack.ratio["tt"] > stack.ratio["slow_hot"]
    half = sizing.reference_stack(17, target=8, table=table)
    assert half.segment_width == pytest.approx(2 * stack.segment_width, rel=0.02)


@pytest.mark.parametrize("fingers, target, segments", [(0, 16, 6), (17, 0, 6), (17, 16, 0), (17, 16, 2.0)])
def test_reference_stack_refuses(table, fingers, target, segments):
    with pytest.raises(SizingError):
        sizing.reference_stack(fingers, target, segments, table=table)


def test_reference_stack_refuses_fingers_outside_the_fitted_widths(table):
    with pytest.raises(SizingError, match="finger width"):
        sizing.reference_stack(1, target=100, segments=1, table=table)


# mismatch

def test_mismatch_sigma_by_hand():
    # weak inversion: 7 mV um / sqrt(1275 um2) / (1.36435 * 25.865 mV), mobility 0.5% / sqrt(1275)
    weak = math.hypot(7e-3 / math.sqrt(1275) / (1.36435 * 0.025865), 0.005 / math.sqrt(1275))
    assert sizing.mismatch_sigma("nmos", 2550, 0.5, n=1.36435) == pytest.approx(weak, rel=1e-4)
    assert weak == pytest.approx(0.005557, rel=1e-3)
    # strong inversion: 2 * 0.7 mV / 0.3 V and 0.05% beside it
    assert sizing.mismatch_sigma("nmos", 10, 10, overdrive=0.3) == pytest.approx(
        math.hypot(2 * 0.7e-3 / 0.3, 0.0005), rel=1e-4)
    assert sizing.mismatch_sigma("pmos", 10, 10, overdrive=0.3) == pytest.approx(
        math.hypot(2 * 0.45e-3 / 0.3, 0.0004), rel=1e-4)


@pytest.mark.parametrize("arguments", [
    dict(device="nfet", width=10, length=10, overdrive=0.3),
    dict(device="nmos", width=0, length=10, overdrive=0.3),
    dict(device="nmos", width=10, length=-1, overdrive=0.3),
    dict(device="nmos", width=10, length=10),
    dict(device="nmos", width=10, length=10, n=1.4, overdrive=0.3),
    dict(device="nmos", width=10, length=10, n=0.99),
    dict(device="nmos", width=10, length=10, overdrive=0.0),
])
def test_mismatch_sigma_refuses(arguments):
    with pytest.raises(SizingError):
        sizing.mismatch_sigma(**arguments)


def test_mismatch_sigma_takes_n_of_exactly_one():
    assert sizing.mismatch_sigma("nmos", 10, 10, n=1.0) > sizing.mismatch_sigma("nmos", 10, 10, n=1.4)


# the table

def test_table_holds_every_corner_of_the_checks(table):
    assert set(table.laws) == set(sizing.LOCKED + sizing.CROSSINGS)
    for law in table.laws.values():
        assert law.residual <= 0.03
        assert 1.2 < law.n < 1.6


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.read_table(tmp_path / "absent.toml")


def test_garbled_table_fails():
    with pytest.raises(SizingError, match="cannot read"):
        sizing.read_table(CASES / "sizing_garbled.toml")


def test_table_without_a_locked_corner_fails(tmp_path):
    text = TABLE.read_text()
    start = text.index('[[corner]]\nname = "fast_cold"')
    end = text.index("[[corner]]", start + 1)
    path = tmp_path / "table.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SizingError, match="fast_cold"):
        sizing.read_table(path)


@pytest.mark.parametrize("old, new", [
    ("drain_factor = [", "drain_factor = [0.5, "),
    ("finger_width = [5, 6,", "finger_width = [6, 5,"),
    ("n = 1.", "n = 0."),
])
def test_table_with_a_garbled_corner_fails(tmp_path, old, new):
    text = TABLE.read_text()
    path = tmp_path / "table.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match="cannot read"):
        sizing.read_table(path)


def garbled_table(tmp_path, pattern, new):
    """The committed table with one line changed, written where read_table can be pointed at it."""
    text, count = re.subn(pattern, new, TABLE.read_text(), count=1, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "table.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("pattern, new, field", [
    (r"^i0 = .*$", "i0 = 0.0", "i0"),
    (r"^i0 = .*$", "i0 = -1e-15", "i0"),
    (r"^i0 = .*\n", "", "i0"),
    (r"^weak_limit = .*$", "weak_limit = 0.0", "weak_limit"),
    (r"^weak_limit = .*$", "weak_limit = -1e-08", "weak_limit"),
    (r"^finger_width = \[5, 6,", "finger_width = [5, 5,", "finger_width"),
    (r"^drain_voltage = \[0.005, 0.010,", "drain_voltage = [0.005, 0.005,", "drain_voltage"),
    (r"^perimeter = .*\n", "", "perimeter"),
], ids=["zero i0", "negative i0", "no i0", "zero weak_limit", "negative weak_limit",
        "repeated finger width", "repeated drain voltage", "no perimeter"])
def test_table_names_its_bad_field(tmp_path, pattern, new, field):
    with pytest.raises(SizingError, match=f"cannot read .*{field}"):
        sizing.read_table(garbled_table(tmp_path, pattern, new))


@pytest.mark.parametrize("pattern, new, field", [
    (r"^source_coefficient = .*$", "source_coefficient = true", "source_coefficient"),
    (r"^n = .*$", "n = true", "n"),
    (r"^temp = .*$", 'temp = "27"', "temp"),
    (r"^i0 = .*$", "i0 = nan", "i0"),
    (r"^n = .*$", "n = inf", "n"),
    (r"^drain_factor = \[[0-9.]+,", "drain_factor = [false,", "drain_factor"),
    (r"^finger_factor = .*$", "finger_factor = 1.0", "finger_factor"),
    (r"^nmos_threshold = .*$", "nmos_threshold = true", "nmos_threshold"),
    (r"^area_typ = .*$", "area_typ = false", "area_typ"),
    (r"^length_um = .*$", "length_um = nan", "length_um"),
], ids=["boolean coefficient", "boolean n", "quoted temp", "nan i0", "infinite n", "boolean in a list",
        "number for a list", "boolean mismatch", "boolean cmim area", "nan length"])
def test_table_refuses_what_is_not_a_number(tmp_path, pattern, new, field):
    # float() would take true as 1.0 and "27" as 27.0, and a nan i0 would pass every range check
    with pytest.raises(SizingError, match=rf"cannot read .*\b{field} = "):
        sizing.read_table(garbled_table(tmp_path, pattern, new))


def test_unknown_corner_fails(table):
    with pytest.raises(SizingError, match="nowhere"):
        table.law("nowhere")


def test_drain_factor_is_one_at_the_fitted_drain_voltage(table):
    law = table.law("tt")
    assert law.drain(0.2) == pytest.approx(1.0, abs=1e-4)
    assert law.drain(0.0) == 0.0
    assert law.drain_for(law.drain(0.05)) == pytest.approx(0.05, abs=1e-6)
    with pytest.raises(SizingError):
        law.drain(0.5)
    with pytest.raises(SizingError):
        law.drain_for(-0.1)


def test_drain_for_takes_its_range_and_no_more(table):
    law = table.law("tt")
    top = law.drain(0.4)
    assert law.drain_for(0.0) == pytest.approx(0.0, abs=1e-9)
    assert law.drain_for(top) == pytest.approx(0.4, abs=1e-9)
    for factor in (-1e-9, top * 1.001):
        with pytest.raises(SizingError, match="outside the fitted 0 to"):
            law.drain_for(factor)


# the checks' bounds

@pytest.mark.parametrize("module, bound", [(charge_check, 5.0), (stack_check, 1.0)])
def test_bound_just_each_side(module, bound):
    assert module.BOUND_PCT == bound
    assert not over_bound(bound * 0.998, bound)
    assert not over_bound(-bound * 0.998, bound)
    assert over_bound(bound * 1.002, bound)
    assert over_bound(-bound * 1.002, bound)
    assert over_bound(math.nan, bound)


@pytest.mark.parametrize("errors", [(0.5, 6.0), (6.0, 0.5)])
def test_judge_fails_on_any_row_over_the_bound(capsys, errors):
    rows = [(f"row {k}", error) for k, error in enumerate(errors)]
    assert judge("test check", rows, 5.0, "5%") == 1
    assert capsys.readouterr().out.count("over the bound") == 1
    assert judge("test check", [("row", 4.9), ("row", -4.9)], 5.0, "5%") == 0


def test_charge_check_law_against_a_waveform_that_follows_it(table):
    array = sizing.output_array(100e-6, 1250, table=table)
    _, values = charge_check.pulse_lines(array, "tt", 0.150, table)
    law = table.law("tt")
    efolds = 0.150 / law.slope_voltage
    full = 99e-6

    def current(time):
        if time < values["start"] or time > values["fall_end"]:
            return 0.0
        if time < values["rise_start"]:
            return full * math.exp(-efolds)
        if time < values["rect_start"]:
            return full * math.exp(-efolds * (values["rect_start"] - time) / charge_check.PHASE)
        if time < values["fall_start"]:
            return full
        return full * math.exp(-efolds * (time - values["fall_start"]) / charge_check.PHASE)

    times = [k * 0.05e-6 for k in range(int(values["stop"] / 0.05e-6) + 1)]
    currents = [current(time) for time in times]
    rect, expected = charge_check.law_charge(times, currents, values, law.n, law.temp, 0.150, 15)
    assert rect == pytest.approx(full, rel=1e-4)
    assert integrate(times, currents) == pytest.approx(expected, rel=2e-3)

    # leg 1 alone carries a fifteenth of it
    unit = [amps / 15 for amps in currents]
    rect, expected = charge_check.law_charge(times, unit, values, law.n, law.temp, 0.150, 1)
    assert rect == pytest.approx(full / 15, rel=1e-4)
    assert integrate(times, unit) == pytest.approx(expected, rel=2e-3)

    # twice the slope factor must show as a miss of the 5% bound
    _, doubled = charge_check.law_charge(times, currents, values, 2 * law.n, law.temp, 0.150, 15)
    assert over_bound((integrate(times, currents) / doubled - 1) * 100, charge_check.BOUND_PCT)
