import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from bazaarcells import sizing, spice
from bazaarcells.checks.verdict import judge
from bazaarcells.fit import ROOT, locked_corners
from bazaarcells.primitives import BinaryArray
from bazaarcells.sizing import SizingError
from bazaarcells.spice import SpiceError
from bazaarcells.waveform import WaveformError, integrate, read_wrdata

BENCH = ROOT / "benches" / "charge.sp"
BOUND_PCT = 5.0

# the channel's design point
FULL_SCALE = 100e-6

# phase times (s); the gate steps between 0 V and the arm level in EDGE, and every
# leg is on for the first KICK of the arm
START = 5e-6
EDGE = 0.1e-6
ARM = 20e-6
KICK = 1e-6
PHASE = 100e-6
TAIL = 5e-6
STEP = 0.1e-6


@dataclass(frozen=True)
class Result:
    corner: str
    code: int
    rect_current: float
    n: float
    swing: float
    law: float
    integrated: float

    @property
    def error_pct(self):
        return (self.integrated / self.law - 1) * 100


def pulse_lines(array, corner_name, swing, table):
    law = table.law(corner_name)
    high = law.gate_voltage(array.squares, array.full_scale)
    rise_start = START + ARM
    rect_start = rise_start + PHASE
    fall_start = rect_start + PHASE
    fall_end = fall_start + PHASE
    values = {
        "start": START, "edge": EDGE, "kick": KICK, "low": high - swing, "high": high,
        "rise_start": rise_start, "rect_start": rect_start, "fall_start": fall_start,
        "fall_end": fall_end, "stop": fall_end + EDGE + TAIL, "step": STEP,
        "drain": table.drain_voltage, "length": table.length * 1e-6,
        "unit_width": array.unit_width * 1e-6, "unit_fingers": array.unit_fingers,
    }
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n", values


def law_charge(times, current, values, n, temp, swing, code):
    """The pulse law's charge from the bench's own rect current and the corner's fitted n."""
    rect = integrate(times, current, values["rect_start"], values["fall_start"]) / PHASE
    efolds = swing / (n * sizing.thermal_voltage(temp))
    full_scale = rect * sizing.FULL_CODE / code
    return rect, sizing.pulse_charge(full_scale, efolds, PHASE, PHASE, PHASE, ARM, code, KICK)


def drawn_array(table):
    """The output array as the binary array primitive draws it, at the channel's full scale."""
    fingers = BinaryArray().unit_fingers
    return sizing.output_array(FULL_SCALE, sizing.FULL_CODE * fingers * table.finger_width * table.length,
                               table=table)


def check_corner(corner, folder, array, ramp, table):
    law = table.law(corner.name)
    swing = ramp.swing(law, corner.res, corner.cap, table=table)
    text, values = pulse_lines(array, corner.name, swing, table)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pulse.inc").write_text(text)
    (folder / "current.txt").unlink(missing_ok=True)
    spice.run(BENCH.read_text(), folder, corner)
    times, (code1, code15) = read_wrdata(folder / "current.txt", 2)

    results = []
    for code, current in ((1, code1), (15, code15)):
        rect, expected = law_charge(times, current, values, law.n, law.temp, swing, code)
        results.append(Result(corner.name, code, rect, law.n, swing, expected, integrate(times, current)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="integrates the current of the code 15 array over one pulse "
                                     "and compares it with the pulse charge law")
    parser.add_argument("--folder", default="build/charge", help="run folder")
    arguments = parser.parse_args(argv)

    try:
        table = sizing.default_table()
        array = drawn_array(table)
        ramp = sizing.ramp(period=PHASE, table=table)
        results = []
        for corner in locked_corners():
            results += check_corner(corner, Path(arguments.folder) / corner.name, array, ramp, table)
    except (SizingError, SpiceError, WaveformError, ValueError) as error:
        print(f"charge check: {error}", file=sys.stderr)
        return 1

    print(f"array: {array.units} units of {array.unit_fingers} fingers of {array.finger_width:g} um by "
          f"{array.length:g} um; ramp: {ramp.units} cap_cmim units, {ramp.ratio:.5f} of the PTAT branch")
    print(f"{'corner':10s} {'code':>4s} {'I rect uA':>10s} {'n':>7s} {'dV mV':>7s} {'e-folds':>8s} "
          f"{'Q law nC':>9s} {'Q sim nC':>9s} {'error %':>8s}")
    rows = []
    for result in results:
        efolds = result.swing / (result.n * sizing.thermal_voltage(table.law(result.corner).temp))
        rows.append((f"{result.corner:10s} {result.code:4d} {result.rect_current * 1e6:10.4f} {result.n:7.4f} "
                     f"{result.swing * 1e3:7.2f} {efolds:8.3f} {result.law * 1e9:9.4f} "
                     f"{result.integrated * 1e9:9.4f}", result.error_pct))
    return judge("charge check", rows, BOUND_PCT, f"|error| <= {BOUND_PCT:g}% at every corner and code")

if __name__ == "__main__":
    sys.exit(main())
