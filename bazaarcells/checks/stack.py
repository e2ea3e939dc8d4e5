import argparse
import sys
from pathlib import Path

from bazaarcells import sizing, spice
from bazaarcells.checks.charge import FULL_SCALE, drawn_array
from bazaarcells.checks.verdict import judge
from bazaarcells.fit import CROSSINGS, ROOT, locked_corners
from bazaarcells.sizing import SizingError
from bazaarcells.spice import SpiceError

BENCH = ROOT / "benches" / "stack.sp"
SEGMENTS = 6

# the reference sources I_REF into the stack, so the stack carries I_LSB / I_REF of a leg's current
REFERENCE_CURRENT = 400e-9
TARGET = FULL_SCALE / sizing.FULL_CODE / REFERENCE_CURRENT

# the drain factor is fitted with the source at bulk only, and the stack's
# upper segments sit up to 50 mV above it
BOUND_PCT = 1.0


def simulate(corner, folder, stack, gate, table):
    values = {
        "gate": gate, "drain": table.drain_voltage, "length": stack.length * 1e-6,
        "leg_width": stack.leg_width * 1e-6, "leg_fingers": stack.leg_fingers,
        "segment_width": stack.segment_width * 1e-6, "segment_fingers": stack.segment_fingers,
    }
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stack.inc").write_text(
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n")
    figures = spice.figures(spice.run(BENCH.read_text(), folder, corner))
    for name in ("leg_ua", "stack_ua", "ratio"):
        if name not in figures:
            raise SpiceError(f"the stack bench printed no {name} at {corner.name}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="compares the stack-to-leg ratio of the sizing code with ngspice")
    parser.add_argument("--folder", default="build/stack", help="run folder")
    arguments = parser.parse_args(argv)

    try:
        table = sizing.default_table()
        array = drawn_array(table)
        corners = locked_corners() + list(CROSSINGS)
        stack = sizing.reference_stack(array.unit_fingers, TARGET, SEGMENTS,
                                       corners=tuple(corner.name for corner in corners), table=table)
        rows = []
        for corner in corners:
            gate = table.law(corner.name).gate_voltage(array.unit_squares, array.lsb)
            figures = simulate(corner, Path(arguments.folder) / corner.name, stack, gate, table)
            rows.append((corner.name, gate, figures, stack.ratio[corner.name]))
    except (SizingError, SpiceError, ValueError) as error:
        print(f"stack check: {error}", file=sys.stderr)
        return 1

    print(f"unit leg: {stack.leg_fingers} fingers, {stack.leg_width:g} um by {stack.length:g} um; stack: "
          f"{stack.segments} segments of {stack.segment_fingers} fingers, {stack.segment_width:g} um wide, "
          f"{stack.gate_area:.1f} um2 of gate; width set for {stack.target:.3f} at tt; full scale at "
          f"I_REF = {REFERENCE_CURRENT * 1e9:g} nA")
    print(f"{'corner':10s} {'VG V':>7s} {'leg uA':>8s} {'stack nA':>9s} {'sizing':>8s} {'ngspice':>8s} "
          f"{'full uA':>8s} {'error %':>8s}")
    rows = [(f"{name:10s} {gate:7.4f} {figures['leg_ua']:8.4f} {figures['stack_ua'] * 1e3:9.2f} "
             f"{predicted:8.3f} {figures['ratio']:8.3f} "
             f"{sizing.FULL_CODE * REFERENCE_CURRENT * figures['ratio'] * 1e6:8.2f}",
             (predicted / figures["ratio"] - 1) * 100)
            for name, gate, figures, predicted in rows]
    return judge("stack check", rows, BOUND_PCT, f"|sizing / ngspice - 1| <= {BOUND_PCT:g}% at every corner")

if __name__ == "__main__":
    sys.exit(main())
