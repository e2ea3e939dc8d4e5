import argparse
import math
import statistics
import sys
from pathlib import Path

from bazaarcells import spice
from bazaarcells.blocks import Reference
from bazaarcells.blocks.reference import BANK
from bazaarcells.fit import CROSSINGS, RESISTOR_CROSSINGS, locked_corners
from bazaarcells.spice import Corner

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"
FOLDER = ROOT / "build" / "reference"

SAMPLES = 40
SEED = 23

# the corner study's slow and cold supply, which the start-up row names as well
SLOW_COLD = CROSSINGS[0]


def deck(bench, cell=None, corner=True):
    """A bench's deck with the corner's lines and the reference's netlist after its title."""
    title, body = (BENCHES / bench).read_text().split("\n", 1)
    lines = [title, ".include corner.inc" if corner else ".param vdd=3.3", (cell or Reference()).netlist()]
    return "\n".join(lines + [body])


def run(bench, corner, folder=FOLDER, cell=None):
    output = spice.run(deck(bench, cell), Path(folder) / bench.removesuffix(".sp") / corner.name, corner)
    return spice.figures(output)


# the reference at code 4 with every port held at its operating voltage, as benches/reference.sp holds them
HELD = (
    "vsup vddh 0 {vdd}",
    *(f"v{port.lower()[1:]} {port.lower()} 0 {held}" for port, (_, _, held, _) in BANK.items()),
    "xref vddh 0 vddh 0 0 vddh " + " ".join(port.lower() for port in BANK) + " reference",
    ".nodeset v(xref.ctat)=0.45 v(xref.sense)=1.1",
    "xiso xref.ptat vddh 0 isolbox w=45.14u l=59.98u",
)


def mismatch_deck(seed, cell=None):
    """The reference at tt and code 4 with the kit's mismatch drawn from one seed, every
    port held as in the reference bench, and I_REF and IRAMP read at their ports."""
    return "\n".join([
        "reference mismatch bench: one sample of the reference at code 4 with the kit's mismatch",
        ".lib cornerMOShv.lib mos_tt_mismatch",
        ".lib cornerRES.lib res_typ_mismatch",
        ".lib cornerCAP.lib cap_typ",
        ".lib cornerDIO.lib dio_tt",
        f".options seed={seed}",
        ".temp 27",
        ".param vdd=3.3",
        (cell or Reference()).netlist(),
        *HELD,
        ".control", "op", "let iref_na = i(vstack) * 1e9", "let iramp_na = i(vramp) * 1e9", "print iref_na iramp_na",
        ".endc", ".end", "",
    ])


MISMATCH_FIGURES = ("iref_na", "iramp_na")


def finite(name, values):
    if not all(math.isfinite(value) for value in values):
        raise spice.SpiceError(f"{name} is not finite: {', '.join(f'{value:g}' for value in values)}")


def mean_and_sigma(name, values):
    """Mean and sigma / mean (%) of one current's samples, sigma over n - 1 as sign-off takes it."""
    if len(values) < 2:
        raise spice.SpiceError(f"{name} needs two samples or more for a sigma, not {len(values)}")
    finite(name, values)
    mean = statistics.fmean(values)
    if mean <= 0:
        raise spice.SpiceError(f"{name} has a mean of {mean:g}, not a current into its port")
    return mean, statistics.stdev(values) / mean * 100


def mismatch(folder=FOLDER, cell=None, samples=SAMPLES, seed=SEED):
    """Mean (nA), sigma / mean (%) and every sample of I_REF and of IRAMP by figure name, one run
    per seed as sign-off runs its samples."""
    currents = {figure: [] for figure in MISMATCH_FIGURES}
    for index in range(samples):
        output = spice.run(mismatch_deck(seed + index, cell), Path(folder) / "mismatch" / f"sample{index}")
        figures = spice.figures(output)
        for figure in MISMATCH_FIGURES:
            currents[figure].append(figures[figure])
    return {figure: (*mean_and_sigma(figure, values), values) for figure, values in currents.items()}


STARTUP = ("reference_ramp.sp", "reference_ms_ramp.sp", "reference_enable.sp")
STARTUP_FIGURES = ("startup_ramp_fast_us", "startup_ramp_ms_us", "startup_en_us", "startup_en_again_us")


def startup(corner, folder=FOLDER, cell=None):
    """The figures of three start-up benches: VDDH ramped in 10 us and in 1 ms, and EN raised twice."""
    figures = {}
    for bench in STARTUP:
        figures.update(run(bench, corner, folder, cell))
    return figures


DESIGN_NA = 400.0


def nearest_code(figures):
    """The trim code whose I_REF lies nearest the design value, and that current."""
    currents = [figures[f"iref_code{code}_na"] for code in range(8)]
    finite("I_REF over the trim codes", currents)
    code = min(range(8), key=lambda index: abs(currents[index] / DESIGN_NA - 1))
    return code, currents[code]


def slowest_startup(figures):
    """The longest of the four start-up times (us) of the start-up benches."""
    times = [figures[name] for name in STARTUP_FIGURES]
    finite("the start-up time", times)
    return max(times)


def crossings(folder=FOLDER):
    """Prints I_REF untrimmed and at the nearest trim code, the bank's ratio and the start-up at each crossing."""
    print("crossing        code 4 (nA)   change  nearest code  there (nA)  change  bank_ratio  slowest start-up")
    for corner in RESISTOR_CROSSINGS:
        figures = run("reference.sp", corner, folder)
        figures.update(run("reference_trim.sp", corner, folder))
        figures.update(startup(corner, folder))
        code, current = nearest_code(figures)
        start = slowest_startup(figures)
        untrimmed = figures["iref_code4_na"]
        print(f"{corner.name:<14} {untrimmed:12.1f} {(untrimmed / DESIGN_NA - 1) * 100:+7.1f}% {code:13d} "
              f"{current:11.1f} {(current / DESIGN_NA - 1) * 100:+6.1f}% {figures['bank_ratio_pct']:9.2f}% "
              f"{start:14.2f} us")


def corners():
    return {corner.name: corner for corner in locked_corners()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="runs the reference's schematic benches at the locked corners")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--no-mismatch", action="store_true")
    parser.add_argument("--crossings", action="store_true",
                        help="run the study at the crossings of resistor and MOS corners instead, once, outside CI")
    args = parser.parse_args(argv)
    if args.crossings:
        try:
            crossings(args.folder)
        except spice.SpiceError as error:
            print(error, file=sys.stderr)
            return 1
        return 0

    locked = corners()
    rows = []
    try:
        for name, corner in locked.items():
            figures = run("reference.sp", corner, args.folder)
            figures.update(run("reference_line.sp", corner, args.folder))
            figures.update(run("reference_trim.sp", corner, args.folder))
            figures.update(run("reference_off.sp", corner, args.folder))
            figures.update(startup(corner, args.folder))
            rows.append((name, figures))
        rows.append((f"{SLOW_COLD.name} (start-up)", startup(SLOW_COLD, args.folder)))
        temperature = run("reference_temperature.sp", locked["tt"], args.folder)
        spread = None if args.no_mismatch else mismatch(args.folder)
    except spice.SpiceError as error:
        print(error, file=sys.stderr)
        return 1

    names = ("iref_na", "ibufr_na", "ibuff_na", "iota_na", "iboost_na", "ireplica_na", "iramp_na", "ixbias_na",
             "bank_ratio_pct", "iref_line_pct", "iref_compliance_pct", "supply_ua", "total_supply_ua", "off_current_na",
             "trim_step_min_pct", "trim_step_max_pct", "step_min_code4_pct", "step_max_code4_pct", "trim_monotonic",
             "range_low_pct", "range_high_pct", "startup_ramp_fast_us", "startup_ramp_ms_us", "startup_en_us",
             "startup_en_again_us", "final_fast_na", "final_ms_na", "final_en_na", "off_en_na", "kick_end_v", "vctat")
    print("figure " + " ".join(f"{name:>24}" for name, _ in rows))
    for figure in names:
        values = [figures.get(figure, math.nan) for _, figures in rows]
        print(f"{figure:<22} " + " ".join(f"{value:24.4g}" for value in values))
    for figure in ("iref_cold_na", "iref_room_na", "iref_hot_na", "iref_temperature_pct", "iref_drift_pct"):
        print(f"{figure} = {temperature[figure]:.4g}")
    if spread is not None:
        for figure, (mean, sigma, _) in spread.items():
            name = figure.removesuffix("_na")
            print(f"{name}_mean_na = {mean:.4g}")
            print(f"{name}_sigma_pct = {sigma:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
