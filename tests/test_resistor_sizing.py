import dataclasses

import pytest

from bazaarcells import sizing
from bazaarcells.sizing import SizingError
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def rppd():
    return sizing.read_rppd()


def test_rppd_model_is_read_from_the_kit(rppd):
    assert rppd.sheet == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    # 6 nm in the subcircuit's weff and 6 nm of xw in the r3_cmc model
    assert rppd.width_offset == pytest.approx(0.012)
    assert rppd.head == pytest.approx(35.0)
    assert (rppd.tc1, rppd.tc2, rppd.head_tc1) == pytest.approx((170e-6, 0.4e-6, -950e-6))


def test_segment_resistance_by_hand(rppd):
    # 260 * 20.975 / 0.512 + 2 * 35 / 0.5 = 10651.37 + 140
    assert rppd.resistance(0.5, 20.975) == pytest.approx(10791.37, abs=0.01)
    # bcs at -40 C: 234 * 20.975 / 0.512 * (1 - 0.01139 + 0.0017956) + 140 * (1 + 0.06365)
    assert rppd.resistance(0.5, 20.975, "bcs", -40) == pytest.approx(9643.17, abs=0.01)


def test_ptat_resistor_by_hand():
    # UT = 25.8649 mV at 27 C, n = 1.36435: 1.36435 * 25.8649 mV * ln 8 / 400 nA = 73.381 mV / 400 nA
    assert sizing.ptat_resistance(400e-9, 1.36435, 27.0) == pytest.approx(183452.6, abs=0.5)


def test_trimmed_resistor_by_hand():
    design = sizing.trimmed_resistor()
    # 17 segments at code 4, 14 fixed and the 1 and 2 groups; R1 / 17 = 10791.3 Ohm,
    # (10791.3 - 140) * 0.512 / 260 = 20.9749 um, on the 5 nm grid 20.975 um
    assert design.resistance == pytest.approx(183452.6, abs=0.5)
    assert (design.segments, design.bits, design.mid_code) == (14, 3, 4)
    assert design.length == pytest.approx(20.975)
    assert design.step == pytest.approx(1 / 17)
    assert design.value(4) == pytest.approx(183453.2, abs=0.5)
    assert [design.count(code) for code in range(8)] == list(range(21, 13, -1))


def test_trim_step_is_the_architecture_six_percent():
    design = sizing.trimmed_resistor()
    assert design.step == pytest.approx(0.06, abs=0.005)
    assert design.value(0) / design.value(4) - 1 == pytest.approx(0.235, abs=0.001)
    assert design.value(7) / design.value(4) - 1 == pytest.approx(-0.176, abs=0.001)


@pytest.mark.parametrize("step, count, segments", [(0.05, 20, 17), (0.06, 17, 14), (0.08, 12, 9)])
def test_segment_count_follows_the_step(step, count, segments):
    design = sizing.trimmed_resistor(step=step)
    assert design.count(design.mid_code) == count and design.segments == segments


def test_nearest_code_in_both_directions():
    design = sizing.trimmed_resistor()
    target = design.value(4)
    # bcs is 10% low, so more segments are needed, and wcs 10% high, so fewer
    assert design.nearest_code(target, "bcs") == 2
    assert design.nearest_code(target, "wcs") == 6
    assert design.nearest_code(design.value(0) * 1.5) == 0
    assert design.nearest_code(design.value(7) * 0.5) == 7


@pytest.mark.parametrize(
    "options, message",
    [
        (dict(current=0.0), "reference current"),
        (dict(width=-0.5), "segment width"),
        (dict(step=0.0), "trim step"),
        (dict(bits=0), "trim bits"),
        (dict(bits=4), "trim bits"),
        (dict(step=0.6), "no fixed segment"),
        (dict(current=1e-3), "below the heads"),
    ],
)
def test_trimmed_resistor_refuses(options, message):
    with pytest.raises(SizingError, match=message):
        sizing.trimmed_resistor(**options)


# the mid code holds round(1 / step) segments, of which 2 ** (bits - 1) - 1 are trim groups below it
@pytest.mark.parametrize("bits, step", [(3, 1 / 3), (3, 0.3), (2, 1.0), (1, 2.5)])
def test_a_step_that_leaves_no_fixed_segment_is_refused(bits, step):
    with pytest.raises(SizingError, match="no fixed segment"):
        sizing.trimmed_resistor(step=step, bits=bits)


@pytest.mark.parametrize("bits, step, count", [(3, 0.25, 4), (2, 0.5, 2), (1, 1.0, 1)])
def test_a_step_that_leaves_one_fixed_segment_is_taken(bits, step, count):
    design = sizing.trimmed_resistor(step=step, bits=bits)
    assert design.segments == 1
    assert design.count(design.mid_code) == count
    assert design.count(2 ** bits - 1) == 1


@pytest.mark.parametrize("code", [-1, 8, 2.0, True])
def test_code_outside_the_trim_is_refused(code):
    with pytest.raises(SizingError, match="trim code"):
        sizing.trimmed_resistor().count(code)


def test_unknown_rppd_corner_is_refused(rppd):
    with pytest.raises(SizingError, match="no rppd corner 'fast'"):
        rppd.resistance(0.5, 10, "fast")


def test_a_garbled_model_is_refused(kit, tmp_path):
    models = tmp_path / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerRES.lib").write_text((CASES / "rppd_corner_garbled.lib").read_text())
    (models / "resistors_mod.lib").write_text((kit.ngspice_dir / "models" / "resistors_mod.lib").read_text())
    with pytest.raises(SizingError, match="res_wcs"):
        sizing.read_rppd(dataclasses.replace(kit, root=tmp_path))


def test_a_missing_model_is_refused(kit, tmp_path):
    with pytest.raises(SizingError, match="cannot read the rppd model"):
        sizing.read_rppd(dataclasses.replace(kit, root=tmp_path))
