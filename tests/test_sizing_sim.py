import math
import re
import statistics

import pytest

from bazaarcells import sizing, spice
from bazaarcells.checks import charge as charge_check
from bazaarcells.checks import stack as stack_check
from bazaarcells.fit import locked_corners

SAMPLES = 200
SEED = 11


def mismatch_deck(gate, drain, width, length, samples=SAMPLES, seed=SEED):
    lines = [
        "mismatch bench: one device drawn many times with the kit's mismatch",
        ".lib cornerMOShv.lib mos_tt_mismatch",
        ".param mm_ok=1",
        f".options seed={seed}",
        ".temp 27",
        f"vg g 0 {gate}",
    ]
    for k in range(samples):
        lines += [f"v{k} d{k} 0 {drain}", f"x{k} d{k} g 0 0 sg13_hv_nmos w={width}u l={length}u ng=1"]
    lines += [".control", "op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_spread(output):
    currents = [-float(line.split("=")[1]) for line in output.splitlines()
                if re.match(r"\s*v\d+#branch\s*=", line)]
    assert len(currents) == SAMPLES
    return statistics.stdev(math.log(current) for current in currents)


@pytest.mark.parametrize("corner", locked_corners(), ids=lambda corner: corner.name)
def test_array_gate_voltage_gives_its_current(tmp_path, corner):
    table = sizing.default_table()
    array = sizing.output_array(100e-6, 1250, table=table)
    gate = array.gate_voltage[corner.name]
    fingers = array.units * array.unit_fingers
    deck = "\n".join([
        "array bench: the code 15 array as one device at the law's gate voltage",
        ".include corner.inc",
        f"vg g 0 {gate:.6f}",
        "vd d 0 0.2",
        f"x1 d g 0 0 sg13_hv_nmos w={fingers * array.finger_width:g}u l={array.length:g}u ng={fingers}",
        ".control", "op", "let full_ua = -i(vd) * 1e6", "print full_ua", ".endc", ".end", ""])
    figures = spice.figures(spice.run(deck, tmp_path, corner))
    assert figures["full_ua"] == pytest.approx(100, rel=0.03)


def test_weak_inversion_sigma_against_a_monte_carlo(tmp_path):
    law = sizing.default_table().law("tt")
    gate = law.gate_voltage(20, 20 * 2e-9)
    spread = sample_spread(spice.run(mismatch_deck(gate, 0.2, 10, 0.5), tmp_path))
    expected = sizing.mismatch_sigma("nmos", 10, 0.5, n=law.n)
    assert spread == pytest.approx(expected, rel=0.2)


def test_strong_inversion_sigma_against_a_monte_carlo(tmp_path):
    gate, drain, step = 1.1, 1.5, 1e-3
    deck = "\n".join([
        "slope bench: drain current of one device at three gate voltages",
        ".lib cornerMOShv.lib mos_tt",
        ".temp 27",
        f"vg g 0 {gate}",
        f"vd d 0 {drain}",
        "x1 d g 0 0 sg13_hv_nmos w=10u l=10u ng=1",
        ".control",
        f"dc vg {gate - step} {gate + step} {step}",
        "print -i(vd)",
        ".endc", ".end", ""])
    output = spice.run(deck, tmp_path / "slope")
    currents = [float(line.split()[2]) for line in output.splitlines() if re.match(r"\d+\s+\S+\s+\S+", line)]
    assert len(currents) == 3
    gain = (currents[2] - currents[0]) / (2 * step) / currents[1]
    assert 2 < gain < 10, "the device is not in strong inversion"

    spread = sample_spread(spice.run(mismatch_deck(gate, drain, 10, 10), tmp_path / "mismatch"))
    expected = sizing.mismatch_sigma("nmos", 10, 10, overdrive=2 / gain)
    assert spread == pytest.approx(expected, rel=0.2)


def test_charge_check_fails_when_the_bench_writes_no_waveform(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "silent.sp"
    deck.write_text("silent bench\n.include corner.inc\n.include pulse.inc\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(charge_check, "BENCH", deck)
    # a waveform left by an earlier run must not stand in for the missing one
    (tmp_path / "run" / "tt").mkdir(parents=True)
    (tmp_path / "run" / "tt" / "current.txt").write_text("0 1 0 1\n1e-3 1 1e-3 1\n")
    assert charge_check.main(["--folder", str(tmp_path / "run")]) == 1
    assert "current.txt is missing" in capsys.readouterr().err


def test_stack_check_fails_when_the_bench_prints_no_ratio(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "silent.sp"
    deck.write_text("silent bench\n.include corner.inc\n.include stack.inc\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(stack_check, "BENCH", deck)
    assert stack_check.main(["--folder", str(tmp_path / "run")]) == 1
    assert "printed no" in capsys.readouterr().err


def test_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken bench\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector\n.endc\n.end\n", tmp_path)


def test_figure_named_error_is_no_failure(tmp_path):
    output = spice.run("figure bench\nr1 a 0 1k\n.control\nop\nlet error_pct = 1.5\nprint error_pct\n.endc\n.end\n",
                       tmp_path)
    assert spice.figures(output)["error_pct"] == 1.5


def test_missing_ngspice_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on the path"):
        spice.run("any bench\nr1 a 0 1k\n.end\n", tmp_path)
