import pytest

from bazaarcells.spice import figures, run as run_ngspice
from conftest import ROOT

STEP = 0.5
CURRENT = 10e-6

MIRROR_DECK = f"""mirror output current against its drain voltage
.lib cornerMOShv.lib mos_tt
.include {ROOT}/cells/mirror.spice
vsup vdd 0 3.3
iin vdd in {CURRENT}
xdut in out 0 mirror
eout sense 0 in 0 1
vstep top sense 0
vout top out 0
.control
dc vstep 0 {STEP} {STEP}
let gate = v(in)[0]
let equal_error_pct = (i(vout)[0] / {CURRENT} - 1) * 100
let step_error_pct = (i(vout)[1] / {CURRENT} - 1) * 100
print gate equal_error_pct step_error_pct
.endc
.end
"""

UNIT_DECK = """one mirror unit at the mirror's gate voltage
.lib cornerMOShv.lib mos_tt
vg g 0 {gate}
vd d 0 {gate}
xm d g 0 0 sg13_hv_nmos w=10u l=10u ng=1
.control
dc vd {gate} {drain} {step}
let unit_step_pct = (i(vd)[1] / i(vd)[0] - 1) * 100
print unit_step_pct
.endc
.end
"""


def test_drain_step_error_matches_one_unit(tmp_path):
    mirror = figures(run_ngspice(MIRROR_DECK, tmp_path / "mirror"))
    gate = mirror["gate"]
    unit = figures(run_ngspice(UNIT_DECK.format(gate=gate, drain=gate + STEP, step=STEP), tmp_path / "unit"))

    # equal drains: the schematic has no systematic error at all
    assert abs(mirror["equal_error_pct"]) < 0.01

    # a drain step on the output moves only the output devices, by their own output conductance
    assert unit["unit_step_pct"] > 0.1
    assert mirror["step_error_pct"] == pytest.approx(unit["unit_step_pct"], rel=0.1)
