import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

from bazaarcells import sizing, spice
from bazaarcells.checks.verdict import judge
from bazaarcells.fit import RESISTOR_CROSSINGS, ROOT, locked_corners
from bazaarcells.sizing import SizingError
from bazaarcells.spice import SpiceError

BENCH = ROOT / "benches" / "array_edge.sp"
BOUND_US = 16.0

# the PTAT output's sigma row bounds its spread at 2%, so three sigma raise the ramp
# current, and with it the swing in e-folds, by 6%
PTAT_SIGMA = 0.02
SIGMAS = 3

EFOLDS_LINE = re.compile(r"^\.param efolds = .*$", re.M)


def cases(table=None):
    """(corner, rise-start e-folds) at the crossings, and at fast_cold with the ramp current three sigma high."""
    table = table or sizing.default_table()
    design = sizing.ramp(table=table)

    def efolds(corner):
        return design.efolds(sizing.law_for(corner, table), corner.res, corner.cap, table=table)

    rows = [(corner, efolds(corner)) for corner in RESISTOR_CROSSINGS]
    fast_cold = {corner.name: corner for corner in locked_corners()}["fast_cold"]
    rows.append((replace(fast_cold, name="fast_cold_3sigma"), efolds(fast_cold) * (1 + SIGMAS * PTAT_SIGMA)))
    return rows


def deck(netlist, efolds):
    """The edge bench on a binary array netlist, with the rise start set to efolds below rect."""
    title, body = BENCH.read_text().split("\n", 1)
    body, count = EFOLDS_LINE.subn(f".param efolds = {efolds:.4f}", body)
    if count != 1:
        raise SpiceError(f"{BENCH} holds {count} efolds lines, not one")
    return "\n".join([title, ".include corner.inc", netlist, body])


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs the binary array's edge bench at the crossings of resistor "
                                     "and MOS corners and at fast_cold with a high ramp current, once, outside CI")
    parser.add_argument("--netlist", required=True,
                        help="the binary array's netlist, for example the extracted one of a signoff run "
                             "(build/signoff/primitives/spec/array_edge/tt/cells.spice)")
    parser.add_argument("--folder", default="build/edge", help="run folder")
    arguments = parser.parse_args(argv)

    try:
        netlist = Path(arguments.netlist).read_text()
        rows = []
        for corner, efolds in cases():
            output = spice.run(deck(netlist, efolds), Path(arguments.folder) / corner.name, corner)
            figures = spice.figures(output)
            for code in (1, 15):
                for name in (f"settle_code{code}_us", f"settled_code{code}_ua"):
                    if name not in figures:
                        raise SpiceError(f"the edge bench printed no {name} at {corner.name}")
                rows.append((f"{corner.name:16s} {code:4d} {efolds:8.3f} {figures[f'settled_code{code}_ua']:10.4f}",
                             figures[f"settle_code{code}_us"]))
    except (OSError, SizingError, SpiceError) as error:
        print(f"edge study: {error}", file=sys.stderr)
        return 1

    print(f"{'case':16s} {'code':>4s} {'e-folds':>8s} {'I uA':>10s} {'settle us':>8s}")
    return judge("edge study", rows, BOUND_US, f"settling within 1% in at most {BOUND_US:g} us after ACTIVE rises")


if __name__ == "__main__":
    sys.exit(main())
