import math

import pytest

from bazaarcells import sizing, spice
from bazaarcells.checks import charge as charge_check
from bazaarcells.checks import stack as stack_check
from bazaarcells.waveform import integrate

FULL = 99e-6


def parameters(path):
    return {name: float(value) for name, value in (field.split("=") for field in path.read_text().split()[1:])}


def printed_rows(output):
    """The rows of a check's table: each corner with the numbers printed after it."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] in sizing.LOCKED + sizing.CROSSINGS:
            rows.append((fields[0], [float(field) for field in fields[1:] if field[-1].isdigit()]))
    return rows


def with_excess(times, current, excess, rect):
    """The current with its arm, rise and fall scaled to give excess of its charge, the rect phase untouched."""
    total = integrate(times, current)
    outside = total - integrate(times, current, *rect)
    scale = 1 + excess * total / outside
    return [value if rect[0] <= time <= rect[1] else value * scale for time, value in zip(times, current)]


def pulse_run(excess, runs):
    """Stands in for ngspice on the charge bench: the fitted law's current through the gate steps of pulse.inc."""

    def run(deck, folder, corner=None):
        values = parameters(folder / "pulse.inc")
        runs[corner.name] = values
        efolds = (values["high"] - values["low"]) / sizing.default_table().law(corner.name).slope_voltage
        rise = values["rect_start"] - values["rise_start"]
        fall = values["fall_end"] - values["fall_start"]

        def shape(time):
            if time < values["start"] or time > values["fall_end"]:
                return 0.0
            if time < values["rise_start"]:
                return math.exp(-efolds)
            if time < values["rect_start"]:
                return math.exp(-efolds * (values["rect_start"] - time) / rise)
            if time <= values["fall_start"]:
                return 1.0
            return math.exp(-efolds * (time - values["fall_start"]) / fall)

        times = [k * values["step"] for k in range(round(values["stop"] / values["step"]) + 1)]
        full = [FULL * shape(time) for time in times]
        kick = (values["start"], values["start"] + values["kick"])
        unit = [amps / 15 + (amps * 14 / 15 if kick[0] <= time < kick[1] else 0.0)
                for time, amps in zip(times, full)]
        rect = (values["rect_start"], values["fall_start"])
        columns = [with_excess(times, current, excess, rect) for current in (unit, full)]
        (folder / "current.txt").write_text("".join(
            f"{time:.7e} {code1:.9e} {time:.7e} {code15:.9e}\n"
            for time, code1, code15 in zip(times, *columns)))
        return ""

    return run


@pytest.fixture
def charge_main(tmp_path, monkeypatch, capsys):
    def main(excess):
        runs = {}
        monkeypatch.setattr(spice, "run", pulse_run(excess, runs))
        status = charge_check.main(["--folder", str(tmp_path)])
        rows = {(corner, int(numbers[0])): numbers[1:] for corner, numbers in printed_rows(capsys.readouterr().out)}
        return status, runs, rows

    return main


# the charge check

@pytest.mark.parametrize("excess, status", [(0.06, 1), (0.04, 0), (-0.04, 0), (-0.06, 1)])
def test_charge_check_bound_each_side(charge_main, excess, status):
    result, _, rows = charge_main(excess)
    assert result == status
    assert len(rows) == 6
    for row in rows.values():
        assert row[6] == pytest.approx(excess * 100, abs=0.1)


def test_charge_check_arms_for_20_us_after_the_gate_step(charge_main):
    _, runs, _ = charge_main(0.0)
    assert set(runs) == {"tt", "slow_hot", "fast_cold"}
    for values in runs.values():
        assert values["start"] == pytest.approx(5e-6)
        assert values["kick"] == pytest.approx(1e-6)
        assert values["rise_start"] == pytest.approx(25e-6)
        assert values["rect_start"] == pytest.approx(125e-6)


# the swing is 0.0147 of the PTAT branch for 100 us into the ramp capacitor: 4 e-folds of n UT at tt,
# and at the other corners the branch follows n UT / R1 and the capacitor its own corner
# (4.000 x 35.29 mV, 3.276 x 43.00 mV and 4.970 x 27.18 mV)
@pytest.mark.parametrize("corner, swing", [("tt", 141.16), ("slow_hot", 140.87), ("fast_cold", 135.06)])
def test_charge_check_swing_follows_the_corner_ramp(charge_main, corner, swing):
    _, runs, rows = charge_main(0.0)
    assert runs[corner]["high"] - runs[corner]["low"] == pytest.approx(swing * 1e-3, abs=1e-5)
    assert rows[corner, 1][2] == swing
    assert rows[corner, 15][2] == swing


# the unit leg carries 99 uA / 15 = 6.6 uA
def test_charge_check_reads_code_1_from_its_own_column(charge_main):
    status, _, rows = charge_main(0.0)
    assert status == 0
    for corner in ("tt", "slow_hot", "fast_cold"):
        assert rows[corner, 15][0] == pytest.approx(99.0, abs=1e-4)
        assert rows[corner, 1][0] == pytest.approx(6.6, abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "current.txt is missing"),
    ("0 1 0 1\n1e-6 1 1e-6\n", "expected 4 finite numbers"),
    ("0 1 0 1\n1e-6 1 1e-6 one\n", "not a number"),
])
def test_charge_check_fails_on_a_missing_or_garbled_waveform(tmp_path, monkeypatch, capsys, text, message):
    def run(deck, folder, corner=None):
        if text is not None:
            (folder / "current.txt").write_text(text)
        return ""

    # a waveform left by an earlier run must not stand in for the missing one
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "current.txt").write_text("0 1 0 1\n1e-3 1 1e-3 1\n")
    monkeypatch.setattr(spice, "run", run)
    assert charge_check.main(["--folder", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


# the stack check

@pytest.fixture
def stack_main(tmp_path, monkeypatch, capsys):
    def main(scale, names=("leg_ua", "stack_ua", "ratio")):
        designs, gates = [], {}
        reference_stack = sizing.reference_stack

        def spy(*arguments, **keywords):
            designs.append(reference_stack(*arguments, **keywords))
            return designs[-1]

        def run(deck, folder, corner=None):
            gates[corner.name] = parameters(folder / "stack.inc")["gate"]
            ratio = designs[-1].ratio[corner.name] * scale
            figures = {"leg_ua": 6.6667, "stack_ua": 6.6667 / ratio, "ratio": ratio}
            return "".join(f"{name} = {figures[name]:.6e}\n" for name in names)

        monkeypatch.setattr(sizing, "reference_stack", spy)
        monkeypatch.setattr(spice, "run", run)
        status = stack_check.main(["--folder", str(tmp_path)])
        output = capsys.readouterr()
        return status, gates, dict(printed_rows(output.out)), output.err

    return main


# sizing / ngspice - 1 for ngspice 2% and 0.9% each side of the sizing code's ratio
@pytest.mark.parametrize("scale, error, status", [
    (1.02, -1.961, 1), (0.98, 2.041, 1), (1.009, -0.892, 0), (0.991, 0.908, 0),
])
def test_stack_check_bound_each_side(stack_main, scale, error, status):
    result, _, rows, _ = stack_main(scale)
    assert result == status
    assert len(rows) == 5
    for row in rows.values():
        assert row[6] == pytest.approx(error, abs=1e-3)


def test_stack_check_biases_the_leg_for_one_lsb(stack_main):
    # n UT = 1.36435 * 25.865 mV = 35.289 mV; 100 uA / 15 = 6.6667 uA into the drawn leg's 16
    # fingers of 10 um / 0.5 um = 320 squares at 2.43134 fA per square: 35.289 mV * ln(8.5687e6) = 563.3 mV
    status, gates, rows, _ = stack_main(1.0)
    assert status == 0
    assert gates["tt"] == pytest.approx(0.5633, abs=1e-4)
    assert rows["tt"][0] == pytest.approx(0.5633, abs=1e-4)


# the stack carries I_REF = 400 nA, so a ratio of 100 uA / 15 / 400 nA = 16.667 gives 100 uA at code 15
@pytest.mark.parametrize("scale, full", [(1.0, 100.0), (1.05, 105.0), (0.95, 95.0)])
def test_stack_check_prints_the_full_scale_of_its_ratio(stack_main, scale, full):
    assert stack_check.TARGET == pytest.approx(16.6667, abs=1e-4)
    _, _, rows, _ = stack_main(scale)
    # the predicted ratio at tt is within 0.05% of the target once the segment width is snapped
    assert rows["tt"][5] == pytest.approx(full, abs=0.06)


def test_stack_check_fails_without_a_ratio(stack_main):
    status, _, _, error = stack_main(1.0, names=("leg_ua", "stack_ua"))
    assert status == 1
    assert "printed no ratio" in error
