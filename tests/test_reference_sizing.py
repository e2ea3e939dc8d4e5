import dataclasses
import math

import pytest

from bazaarcells import sizing
from bazaarcells.sizing import SizingError


@pytest.fixture(scope="module")
def design():
    return sizing.reference_core()


def test_ctat_resistor_by_hand():
    # 0.45 V across R2 at 450 nA
    assert sizing.ctat_resistance(450e-9, 0.45) == pytest.approx(1e6)


def test_diode_gate_by_hand():
    law = sizing.default_table().law("tt")
    # n UT = 1.36435 x 25.8649 mV = 35.2888 mV; 400 nA over 400 squares is 1 nA per square, and the drain
    # at 0.4 V gives 1.10863 times the current at 0.2 V: ln(1e-9 / (2.43134e-15 x 1.10863)) = 12.8239
    assert sizing.diode_gate(law, 400, 400e-9) == pytest.approx(0.035288811 * 12.82390, rel=1e-5)
    assert sizing.diode_gate(law, 400, 400e-9) == pytest.approx(0.45254, abs=1e-5)


def test_pair_voltage_by_hand():
    law = sizing.default_table().law("tt")
    # the drain factor is 1.10863 at 0.4 V and 1.06958 at 0.4 V less the 72.1 mV across R1:
    # 35.2888 mV x ln(8 x 1.06958 / 1.10863) = 72.12 mV, against n UT ln 8 = 73.38 mV
    assert sizing.pair_voltage(law) == pytest.approx(0.0352888 * math.log(8 * 1.06958 / 1.10863), rel=1e-5)
    assert sizing.pair_voltage(law) == pytest.approx(0.072116, abs=1e-6)


def test_temperature_weights_by_hand(design):
    weights = design.weights
    # n rises by (1.39308 - 1.35798) / 125 K over ss and (1.40032 - 1.35258) / 125 K over ff
    n_slope = (0.03510 / 125 + 0.04774 / 125) / 2
    assert weights.n_slope == pytest.approx(n_slope, rel=1e-6)
    # R1's 20.975 um segment: 170 ppm/K on the body, -950 ppm/K on the 140 Ohm of heads
    body = 260 * 20.975 / 0.512
    r1_tc = (body * 170e-6 - 140 * 950e-6) / (body + 140)
    assert r1_tc == pytest.approx(155.47e-6, rel=1e-3)
    assert weights.ptat_tc == pytest.approx(1 / 300.15 + n_slope / 1.36435 - r1_tc, rel=1e-4)
    assert weights.ptat_tc == pytest.approx(3.419e-3, rel=1e-3)

    # gate of the diode at 393.10 nA, 0.45193 V at 27 C, and scaled by n T / R1 at -40 and 85 C:
    # 0.59054 and 0.43853 V (ss), 0.46549 and 0.31253 V (ff)
    assert weights.gate == pytest.approx(0.45193, abs=1e-5)
    gate_slope = ((0.43853 - 0.59054) / 125 + (0.31253 - 0.46549) / 125) / 2
    assert weights.gate_slope == pytest.approx(gate_slope, rel=1e-3)
    # R2's 56.25 um segment
    body = 260 * 56.25 / 0.512
    r2_tc = (body * 170e-6 - 140 * 950e-6) / (body + 140)
    assert weights.ctat_tc == pytest.approx(gate_slope / 0.45193 - r2_tc, rel=1e-3)
    assert weights.ctat_tc == pytest.approx(-2.864e-3, rel=1e-3)

    # the shares weigh the two coefficients to zero
    share = 2.864 / (3.419 + 2.864)
    assert weights.ptat_share == pytest.approx(share, rel=1e-3)
    assert weights.ptat_share * weights.ptat_tc + weights.ctat_share * weights.ctat_tc == pytest.approx(0, abs=1e-12)


def test_weights_have_the_right_signs_and_size(design):
    # a PTAT current rises near 1 / T, a CTAT current falls
    weights = design.weights
    assert 0.8 / 300 < weights.ptat_tc < 1.5 / 300
    assert -0.005 < weights.ctat_tc < -0.001
    assert 0.3 < weights.ptat_share < 0.6


def test_reference_core_by_hand(design):
    # R1 of the 400 nA law carries 72.116 mV / 183.453 kOhm = 393.10 nA
    assert design.ptat_current == pytest.approx(0.072116 / 183453.2, rel=1e-5)
    # share 0.456 of 400 nA from 393.10 nA, a weight of 0.464: 3 / 7 is the nearest ratio of at most 8 units
    assert design.ptat_units == (3, 7)
    assert design.ctat_units == (2, 4)
    # (400 - 3 / 7 x 393.10) nA through a 2:4 mirror
    ctat = 2 * (400e-9 - 3 / 7 * design.ptat_current)
    assert design.ctat_current == pytest.approx(ctat)
    assert design.ctat_current == pytest.approx(463.06e-9, rel=1e-4)
    # 0.45193 V / 463.06 nA = 975.96 kOhm, two strings of 17 segments of 28.705 kOhm:
    # (28705 - 140) x 0.512 / 260 = 56.25 um
    assert design.r2.resistance == pytest.approx(0.45193 / 463.06e-9 / 2, rel=1e-4)
    assert design.r2.length == pytest.approx(56.25)
    assert design.r2.count(design.r2.mid_code) == 17
    assert design.r2_value == pytest.approx(975951, rel=1e-5)
    assert design.r1.length == pytest.approx(20.975)
    assert design.supply == pytest.approx(2 * design.ptat_current + ctat)
    # the rounding to 3 / 7 leaves the CTAT side 218 ppm/K heavier
    share = 3 / 7 * 393.10 / 400
    assert design.residual_tc == pytest.approx(share * 3.419e-3 - (1 - share) * 2.864e-3, rel=3e-3)
    assert design.residual_tc == pytest.approx(-218e-6, rel=0.01)


@pytest.mark.parametrize("weight, units", [(0.455, (3, 7)), (0.5, (1, 2)), (1.0, (1, 1)), (0.26, (1, 4)), (2.5, (5, 2))])
def test_mirror_units(weight, units):
    assert sizing.mirror_units(weight) == units


def test_mirror_units_prefer_fewer_inputs():
    # 2 / 4 and 4 / 8 are as near as 1 / 2
    assert sizing.mirror_units(0.5, most=8) == (1, 2)


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda: sizing.ctat_resistance(0, 0.45), "CTAT current"),
        (lambda: sizing.ctat_resistance(400e-9, -0.45), "gate voltage"),
        (lambda: sizing.mirror_units(0), "mirror weight"),
        (lambda: sizing.mirror_units(0.5, most=0), "most units"),
        (lambda: sizing.mirror_units(0.01, most=8), "more than 8 input units"),
        (lambda: sizing.trimmed_string(1000.0), "below the heads"),
        (lambda: sizing.trimmed_string(-1.0), "string resistance"),
        (lambda: sizing.trimmed_string(1e6, bits=4), "trim bits"),
        (lambda: sizing.temperature_weights(400, 400e-9, math.nan), "temperature coefficient of R1"),
        (lambda: sizing.temperature_weights(400, 400e-9, 170e-6, "hot"), "temperature coefficient of R2"),
        (lambda: sizing.pair_voltage(sizing.default_table().law("tt"), drain=0.05), "no drain voltage"),
        (lambda: sizing.pair_voltage(sizing.default_table().law("tt"), drain=0), "drain voltage"),
        (lambda: sizing.reference_core(current=0), "reference current"),
        (lambda: sizing.reference_core(pair_fingers=0), "pair fingers"),
        (lambda: sizing.reference_core(strings=0), "R2 strings"),
        (lambda: sizing.reference_core(ctat_units=(0, 2)), "CTAT units"),
        (lambda: sizing.reference_core(ctat_units=(1, 2, 3)), "CTAT units"),
        (lambda: sizing.reference_core(most_units=1), "more than 1 input units"),
        (lambda: sizing.reference_core(current=10e-9), "more than 8 input units"),
    ],
)
def test_refusals(call, message):
    with pytest.raises(SizingError, match=message):
        call()


@pytest.mark.parametrize("value", [True, False])
@pytest.mark.parametrize("resistor", ["R1", "R2"])
def test_a_boolean_coefficient_is_refused(resistor, value):
    # False would pass as 0 ppm/K and True as 1/K, so neither may slip through as a number
    coefficients = (value, 170e-6) if resistor == "R1" else (170e-6, value)
    with pytest.raises(SizingError, match=f"temperature coefficient of {resistor}"):
        sizing.temperature_weights(400, 400e-9, *coefficients)


@pytest.mark.parametrize("call", [
    lambda: sizing.temperature_weights(True, 400e-9, 170e-6),
    lambda: sizing.temperature_weights(400, True, 170e-6),
    lambda: sizing.ctat_resistance(True, 0.45),
    lambda: sizing.trimmed_string(1e6, width=True),
], ids=["squares", "current", "CTAT current", "segment width"])
def test_a_boolean_size_is_refused(call):
    with pytest.raises(SizingError, match="must be a positive number"):
        call()


def hot_at(temp, pair):
    """The committed table with the hot corner of a pair (slow or fast) moved to temp."""
    table = sizing.read_table()
    hot = table.law(f"{pair}_hot")
    return dataclasses.replace(table, laws={**table.laws, hot.name: dataclasses.replace(hot, temp=temp)})


@pytest.mark.parametrize("pair", ["slow", "fast"])
@pytest.mark.parametrize("temp", [-40.0, -60.0])
def test_a_hot_corner_not_hotter_is_refused(pair, temp):
    # the cold corners sit at -40 C, so -40 C is level with them and -60 C below
    with pytest.raises(SizingError, match=f"{pair}_hot is not hotter than {pair}_cold"):
        sizing.temperature_weights(400, 400e-9, 170e-6, table=hot_at(temp, pair))


@pytest.mark.parametrize("pair", ["slow", "fast"])
def test_a_hot_corner_just_hotter_is_taken(pair):
    weights = sizing.temperature_weights(400, 400e-9, 170e-6, table=hot_at(-39.0, pair))
    assert math.isfinite(weights.ptat_share)
