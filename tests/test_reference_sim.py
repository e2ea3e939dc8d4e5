import math

import pytest

from bazaarcells import sizing, spice
from bazaarcells.blocks import Reference
from bazaarcells.checks import reference as benches
from bazaarcells.fit import thermal_voltage

DESIGN_NA = 400.0
CORNERS = benches.corners()


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the reference's netlist exactly once"
    return text.replace(old, new)


class Sensed(Reference):
    """The reference with zero-volt sources in series with R1 and R2, for the comparisons only."""

    def netlist(self):
        text = super().netlist()
        text = replace_once(text, "\nxr1 ptat VSS ", "\nvptat ptat ptat_sense 0\nxr1 ptat_sense VSS ")
        return replace_once(text, "\nxr2_0 ctat r2_1 ", "\nvctat ctat ctat_sense 0\nxr2_0 ctat_sense r2_1 ")


class Unstarted(Reference):
    """The reference without its start-up device."""

    def netlist(self):
        lines = super().netlist().splitlines()
        kept = [line for line in lines if not line.startswith("xstart ")]
        assert len(kept) == len(lines) - 1
        return "\n".join(kept) + "\n"


def branch_deck(analysis):
    return "\n".join([
        "branch bench: the reference at code 4 with its PTAT and CTAT currents sensed",
        ".include corner.inc",
        Sensed().netlist(),
        *benches.HELD,
        ".control", analysis, ".endc", ".end", ""])


@pytest.fixture(scope="module")
def design():
    return sizing.reference_core()


@pytest.mark.parametrize("name", list(CORNERS))
def test_rows_at_locked_corners(tmp_path, name):
    corner = CORNERS[name]
    figures = benches.run("reference.sp", corner, tmp_path)
    figures.update(benches.run("reference_line.sp", corner, tmp_path))
    figures.update(benches.run("reference_trim.sp", corner, tmp_path))
    figures.update(benches.run("reference_off.sp", corner, tmp_path))
    assert abs(figures["iref_na"] / DESIGN_NA - 1) <= 0.07
    assert figures["iref_line_pct"] <= 1
    assert figures["bank_ratio_pct"] <= 2
    assert figures["supply_ua"] <= (1.6 if name == "tt" else 2.0)
    assert 0 <= figures["off_current_na"] <= 10
    assert 4 <= figures["trim_step_min_pct"] <= figures["trim_step_max_pct"] <= 8
    assert figures["trim_monotonic"] == 1
    # the trim bench's code 4 is the reference bench's own point
    assert figures["iref_code4_na"] == pytest.approx(figures["iref_na"], rel=1e-4)


@pytest.mark.xfail(strict=True, reason="as a share of the code 4 current, the reading of the resistor's trim rows, the "
                   "step from code 6 to 7 is 8.40% at tt; with 17 equal segments at code 4 and I_REF going with 1 / R it "
                   "is 17 / (14 x 15) = 8.10% even with ideal switches, so a 4% to 8% bound read that way is out of reach "
                   "for the architecture's resistor trim")
def test_trim_steps_as_a_share_of_code_4(tmp_path):
    figures = benches.run("reference_trim.sp", CORNERS["tt"], tmp_path)
    assert 4 <= figures["step_min_code4_pct"] <= figures["step_max_code4_pct"] <= 8


@pytest.mark.parametrize("name", [*CORNERS, benches.SLOW_COLD.name])
def test_startup(tmp_path, name):
    corner = CORNERS.get(name, benches.SLOW_COLD)
    figures = benches.startup(corner, tmp_path)
    for figure in ("startup_ramp_fast_us", "startup_ramp_ms_us", "startup_en_us", "startup_en_again_us"):
        assert 0 <= figures[figure] <= 50, figure
    # every copy ends at the operating point, EN low leaves no current, and the start-up device is off
    assert figures["final_fast_na"] == pytest.approx(figures["final_ms_na"], rel=1e-3)
    assert figures["final_en_na"] == pytest.approx(figures["final_fast_na"], rel=1e-3)
    if name in CORNERS:
        assert abs(figures["final_fast_na"] / DESIGN_NA - 1) <= 0.07
    assert abs(figures["off_en_na"]) < 1
    assert abs(figures["kick_end_v"]) < 0.01


def test_startup_bench_fails_without_the_start_up_device(tmp_path):
    # the copy rises on leakage alone and ends below half of 400 nA, which the bench reads as not started
    figures = benches.run("reference_ramp.sp", CORNERS["tt"], tmp_path, cell=Unstarted())
    assert figures["final_fast_na"] < 0.5 * DESIGN_NA
    assert figures["startup_ramp_fast_us"] > 50


def test_temperature_at_tt(tmp_path):
    figures = benches.run("reference_temperature.sp", CORNERS["tt"], tmp_path)
    assert figures["iref_temperature_pct"] <= 4
    assert figures["iref_room_na"] == pytest.approx(benches.run("reference.sp", CORNERS["tt"], tmp_path)["iref_na"],
                                                    rel=1e-4)


def test_sigma_over_forty_samples(tmp_path):
    spread = benches.mismatch(tmp_path)
    mean, sigma, currents = spread["iref_na"]
    assert len(set(currents)) == benches.SAMPLES
    assert abs(mean / DESIGN_NA - 1) <= 0.07
    assert 0.2 < sigma <= 2
    ramp_mean, ramp_sigma, ramp_currents = spread["iramp_na"]
    assert len(set(ramp_currents)) == benches.SAMPLES
    assert ramp_mean == pytest.approx(DESIGN_NA / 7, rel=0.07)
    assert 0.2 < ramp_sigma <= 2


def test_ptat_output_by_hand(tmp_path):
    figures = benches.run("reference.sp", CORNERS["tt"], tmp_path)
    law = sizing.default_table().law("tt")
    r1 = sizing.trimmed_resistor()
    units = Reference().ptat_units[1]

    # one unit of the PTAT input's seven: n UT ln 8 / R1 / 7 = 1.36435 x 25.8649 mV x 2.07944 / 183.45 kOhm / 7
    # = 73.38 mV / 183.45 kOhm / 7 = 57.14 nA
    hand = law.n * thermal_voltage(27) * math.log(8) / r1.value(r1.mid_code) / units * 1e9
    assert hand == pytest.approx(57.14, rel=1e-3)
    assert figures["iramp_na"] == pytest.approx(hand, rel=0.05)

    # the drain factor of the wider device leaves 72.12 mV across R1, so the output is 56.16 nA
    drained = sizing.pair_voltage(law) / r1.value(r1.mid_code) / units * 1e9
    assert drained == pytest.approx(56.16, rel=1e-3)
    assert figures["iramp_na"] == pytest.approx(drained, rel=0.01)


def test_ptat_and_ctat_currents_against_their_laws(tmp_path, design):
    analysis = "\n".join([
        "op",
        "let ptat_na = i(v.xref.vptat) * 1e9",
        "let ctat_na = i(v.xref.vctat) * 1e9",
        "let gate = v(xref.ctat)",
        "let iref_na = i(vstack) * 1e9",
        "print ptat_na ctat_na gate iref_na",
    ])
    figures = spice.figures(spice.run(branch_deck(analysis), tmp_path, CORNERS["tt"]))
    law = sizing.default_table().law("tt")

    # n UT ln 8 / R1 with the fit's n at tt: 73.38 mV / 183.45 kOhm = 400 nA
    ptat = law.n * thermal_voltage(27) * math.log(8) / design.r1.value(4) * 1e9
    assert ptat == pytest.approx(400, rel=1e-3)
    assert figures["ptat_na"] == pytest.approx(ptat, rel=0.05)
    # and with the drain factor of the wider device, which sizes R2
    assert figures["ptat_na"] == pytest.approx(design.ptat_current * 1e9, rel=0.01)

    # the diode's gate voltage over R2
    assert figures["gate"] == pytest.approx(design.gate, rel=0.02)
    assert figures["ctat_na"] == pytest.approx(design.gate / design.r2_value * 1e9, rel=0.05)

    # the mirrors sum 3 / 7 of the PTAT current and 1 / 2 of the CTAT current
    assert figures["iref_na"] == pytest.approx(3 / 7 * figures["ptat_na"] + figures["ctat_na"] / 2, rel=0.01)


def test_temperature_weights_against_simulation(tmp_path, design):
    analysis = "\n".join([
        "dc temp -40 85 1",
        "let ptat = i(v.xref.vptat)",
        "let ctat = i(v.xref.vctat)",
        "let ptat_tc = (ptat[125] - ptat[0]) / 125 / ptat[67]",
        "let ctat_tc = (ctat[125] - ctat[0]) / 125 / ctat[67]",
        "print ptat_tc ctat_tc",
    ])
    figures = spice.figures(spice.run(branch_deck(analysis), tmp_path, CORNERS["tt"]))
    weights = design.weights
    # within 15%, so a factor of 2 or a swapped sign fails
    assert figures["ptat_tc"] == pytest.approx(weights.ptat_tc, rel=0.15)
    assert figures["ctat_tc"] == pytest.approx(weights.ctat_tc, rel=0.15)
    share = -figures["ctat_tc"] / (figures["ptat_tc"] - figures["ctat_tc"])
    assert share == pytest.approx(weights.ptat_share, abs=0.03)


@pytest.mark.parametrize("corner", [
    spice.Corner("tt_cold", "tt", 3.3, -40),
    spice.Corner("ss_0c", "ss", 2.97, 0, res="wcs", cap="wcs"),
], ids=lambda corner: corner.name)
@pytest.mark.xfail(strict=True, reason="with the mirror gates alone held at VDDH, SENSE keeps its charge, because its "
                   "only discharge is pair1 with CTAT near VSS, and the re-arm pair waits for SENSE to fall: the core is "
                   "back in 69.9 us at tt, -40 C and not within 170 us at ss, 0 C, 2.97 V. Three attempts: the re-arm "
                   "pair to VSS instead of KICK, start-up and re-arm devices five to ten times stronger, and a watch that "
                   "lifts KICK when one PTAT unit falls below a small CTAT copy (73.8 and 56.7 us, dropped for "
                   "3,200 um2 of core and 5 nA)")
def test_partial_rearm_when_cold(tmp_path, corner):
    figures = benches.run("reference_rearm_partial.sp", corner, tmp_path)
    assert figures["startup_partial_us"] <= 50


@pytest.mark.parametrize("name", list(CORNERS))
def test_partial_rearm_at_the_locked_corners(tmp_path, name):
    figures = benches.run("reference_rearm_partial.sp", CORNERS[name], tmp_path)
    assert abs(figures["partial_forced_na"]) < 1
    assert 0 <= figures["startup_partial_us"] <= 50


@pytest.mark.parametrize("name", list(CORNERS))
def test_rearm_from_zero_and_after_a_brownout(tmp_path, name):
    figures = {}
    for bench in ("reference_rearm.sp", "reference_brownout.sp"):
        figures.update(benches.run(bench, CORNERS[name], tmp_path))
    # the hold reaches zero current, and the core comes back to its operating point
    assert abs(figures["forced_na"]) < 1
    assert 0 <= figures["startup_rearm_us"] <= 50
    assert 0 <= figures["startup_brownout_us"] <= 50
    assert figures["final_rearm_na"] == pytest.approx(figures["final_brownout_na"], rel=1e-3)
