import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bazaarcells import spice
from bazaarcells.checks import reference
from bazaarcells.fit import LIMITS, RESISTOR_CROSSINGS, ROOT
from bazaarcells.spice import SpiceError

BENCH = ROOT / "benches" / "stimulator_rect.sp"
SCHEMATIC = ROOT / "cells" / "stimulator.spice"
FOLDER = ROOT / "build" / "channel"

UNTRIMMED = 4
TRIM_BITS = 3
FIGURES = ("full_scale_ua", "dnl_abs_max_lsb", "monotonic")

# ngspice runs at once
WORKERS = 4


def deck(code, schematic=SCHEMATIC):
    """The rect bench on the committed schematic, with the trim inputs set to code."""
    if not 0 <= code < 2 ** TRIM_BITS:
        raise SpiceError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    title, body = BENCH.read_text().split("\n", 1)
    for bit in range(TRIM_BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        body, count = re.subn(rf"^vt{bit} trim{bit} 0 .*$", f"vt{bit} trim{bit} 0 {level}", body, flags=re.M)
        if count != 1:
            raise SpiceError(f"{BENCH} holds {count} vt{bit} lines, not one")
    return "\n".join([title, ".include corner.inc", Path(schematic).read_text(), body])


def limits(path=LIMITS):
    """(min, max) of each rect figure by name, from the stimulator's spec rows on one run."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
        rows = [(spec["figure"].removeprefix("rect."), (spec.get("min"), spec.get("max")))
                for spec in specs if spec["figure"].startswith("rect.") and "statistic" not in spec]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise SpiceError(f"cannot read the rect limits of {path}: {error!r}") from None
    bounds = dict(rows)
    if len(bounds) != len(rows):
        raise SpiceError(f"{path} holds two limits on one rect figure")
    missing = [figure for figure in FIGURES if figure not in bounds]
    if missing:
        raise SpiceError(f"{path} holds no limit for {', '.join(missing)}")
    return bounds


def read(output, where):
    """The rect figures of one run, refusing a missing, non-finite or garbled one."""
    figures = spice.figures(output)
    for name in FIGURES:
        if name not in figures:
            raise SpiceError(f"the rect bench printed no {name} at {where}")
        if not math.isfinite(figures[name]):
            raise SpiceError(f"the rect bench printed {name} = {figures[name]} at {where}")
    if figures["monotonic"] not in (0, 1):
        raise SpiceError(f"the rect bench printed monotonic = {figures['monotonic']:g} at {where}, not 0 or 1")
    return {name: figures[name] for name in FIGURES}


def meets(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def judge(figures, bounds):
    return {name: meets(figures[name], bounds[name]) for name in FIGURES}


def rect(corner, code, folder=FOLDER):
    output = spice.run(deck(code), Path(folder) / BENCH.stem / corner.name / f"code{code}", corner)
    return read(output, f"{corner.name}, code {code}")


def trim_code(corner, folder=FOLDER):
    """The trim code that brings I_REF nearest its design value, from the reference's trim bench."""
    try:
        code, _ = reference.nearest_code(reference.run("reference_trim.sp", corner, folder))
    except KeyError as error:
        raise SpiceError(f"the reference trim bench printed no {error} at {corner.name}") from None
    return code


def runs(folder=FOLDER, workers=WORKERS):
    """(corner, code, figures) at each crossing, untrimmed and at its trim code."""
    with ThreadPoolExecutor(workers) as pool:
        codes = list(pool.map(lambda corner: trim_code(corner, folder), RESISTOR_CROSSINGS))
        cases = [(corner, code) for corner, trimmed in zip(RESISTOR_CROSSINGS, codes)
                 for code in dict.fromkeys((UNTRIMMED, trimmed))]
        results = pool.map(lambda case: rect(*case, folder), cases)
        return [(corner, code, figures) for (corner, code), figures in zip(cases, results)]


def mark(passed):
    return "yes" if passed else "no"


def crossings(folder=FOLDER, workers=WORKERS):
    """Prints the rect figures at each crossing and returns the count of trimmed rows that miss a limit."""
    bounds = limits()
    rows = runs(folder, workers)
    print(f"{'crossing':<14} {'code':>4} {'full scale uA':>14} {'meets':>5} {'DNL LSB':>8} {'meets':>5} "
          f"{'monotonic':>9} {'meets':>5}")
    misses = 0
    for corner, code, figures in rows:
        verdict = judge(figures, bounds)
        misses += code != UNTRIMMED and not all(verdict.values())
        print(f"{corner.name:<14} {code:4d} {figures['full_scale_ua']:14.3f} {mark(verdict['full_scale_ua']):>5} "
              f"{figures['dnl_abs_max_lsb']:8.1e} {mark(verdict['dnl_abs_max_lsb']):>5} "
              f"{figures['monotonic']:9.0f} {mark(verdict['monotonic']):>5}")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs the channel's rect bench at the crossings of resistor and "
                                     "MOS corners, untrimmed and at the reference's trim code, once, outside CI")
    parser.add_argument("--crossings", action="store_true", help="run the crossing study")
    parser.add_argument("--folder", default=str(FOLDER), help="run folder")
    arguments = parser.parse_args(argv)
    if not arguments.crossings:
        parser.error("only the crossing study runs here; the locked corners are signed off in signoff/stimulator.toml")

    try:
        misses = crossings(arguments.folder)
    except (OSError, SpiceError) as error:
        print(f"channel crossings: {error}", file=sys.stderr)
        return 1
    if misses:
        # the untrimmed rows may miss, because the trim is what brings the channel back
        print(f"channel crossings: {misses} trimmed row(s) miss a limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
