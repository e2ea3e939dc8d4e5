import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from bazaarcells import spice
from bazaarcells.kit import find_kit
from bazaarcells.spice import Corner
from bazaarcells.waveform import WaveformError, read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "subthreshold.sp"
LIMITS = ROOT / "signoff" / "stimulator.limits.toml"
TABLE = Path(__file__).resolve().parent / "data" / "sg13g2_hv.toml"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

FINGER_WIDTH = 10.0
LENGTH = 0.5
DRAIN_VOLTAGE = 0.2

# current per square over which the exponential law is fitted: the channel's
# pulse runs from about 0.3 to 20 nA per square at every code
WINDOW = (0.1e-9, 30e-9)
RESIDUAL_BOUND = 0.03
LEAST_POINTS = 20

# the drain and source sweeps are taken at this current per square
SWEEP_DENSITY = 2e-9
DRAIN_TABLE_TOP = 0.4
FINGER_WIDTHS = (5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 18, 20)

# local slope of ln(I) at an inversion coefficient of 0.1, as a share of the
# weak-inversion slope, from gm n UT / I = 1 / (0.5 + sqrt(0.25 + IC))
WEAK_SLOPE_SHARE = 1 / (0.5 + math.sqrt(0.25 + 0.1))

# the corner study's two crossings of temperature and process
CROSSINGS = (
    Corner("slow_cold", "ss", 2.97, -40),
    Corner("fast_hot", "ff", 2.97, 85),
)

# the crossings of resistor and MOS corners, where their spreads add: ss MOS with the
# fast passives (bcs) at 3.63 V, ff MOS with the slow ones (wcs) at 2.97 V, each cold and hot
RESISTOR_CROSSINGS = (
    Corner("ss_bcs_cold", "ss", 3.63, -40, "bcs", "bcs"),
    Corner("ss_bcs_hot", "ss", 3.63, 85, "bcs", "bcs"),
    Corner("ff_wcs_cold", "ff", 2.97, -40, "wcs", "wcs"),
    Corner("ff_wcs_hot", "ff", 2.97, 85, "wcs", "wcs"),
)


class FitError(ValueError):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def locked_corners(path=LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
        corners = [
            Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                   entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]
        ]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise FitError(f"cannot read the corners of {path}: {error!r}") from None
    if not corners:
        raise FitError(f"{path} names no corner")
    return corners


def read_sweep(path):
    """Reads a wrdata file of one vector into (x, y) lists."""
    try:
        x, (y,) = read_wrdata(path)
    except WaveformError as error:
        raise FitError(f"sweep {error}") from None
    return x, y


def fit_gate(gate, current, squares, celsius, window=WINDOW, bound=RESIDUAL_BOUND):
    """Fits I = I0 (W/L) exp(VG / (n UT)) to a gate sweep; returns i0, n and the RMS of ln(I) off the line."""
    if len(gate) != len(current):
        raise FitError(f"the gate sweep has {len(gate)} voltages and {len(current)} currents")
    low, high = window
    points = [(voltage, math.log(amps / squares)) for voltage, amps in zip(gate, current)
              if amps > 0 and low <= amps / squares <= high]
    if len(points) < LEAST_POINTS:
        raise FitError(f"only {len(points)} points of the sweep lie between {low:g} and {high:g} A per square")

    voltages = [voltage for voltage, _ in points]
    logs = [log for _, log in points]
    slope, intercept = statistics.linear_regression(voltages, logs)
    if slope <= 0:
        raise FitError(f"ln(I) falls with the gate voltage (slope {slope:g} per V)")
    residual = math.sqrt(statistics.fmean(
        (log - (intercept + slope * voltage)) ** 2 for voltage, log in points))
    if residual > bound:
        raise FitError(f"the exponential fit is off by {residual:.4f} RMS in ln(I), above its bound of {bound}")

    return {
        "i0": math.exp(intercept),
        "n": 1 / (slope * thermal_voltage(celsius)),
        "residual": residual,
    }


def weak_limit(gate, current, squares, n, celsius):
    """Current per square above which the local slope of ln(I) falls under the IC = 0.1 share of 1 / (n UT)."""
    if len(gate) < 3 or len(gate) != len(current):
        raise FitError(f"a gate sweep of {len(gate)} voltages and {len(current)} currents has no local slope")
    floor = WEAK_SLOPE_SHARE / (n * thermal_voltage(celsius))
    densities = [amps / squares for amps in current]
    peak = max(range(1, len(gate) - 1), key=lambda k: local_slope(gate, current, k))
    for k in range(peak, len(gate) - 1):
        if local_slope(gate, current, k) < floor:
            return densities[k]
    raise FitError("the gate sweep never leaves weak inversion")


def local_slope(gate, current, k):
    if current[k - 1] <= 0 or current[k + 1] <= 0:
        return 0.0
    return (math.log(current[k + 1]) - math.log(current[k - 1])) / (gate[k + 1] - gate[k - 1])


def fit_source(source, current, celsius):
    """Source coefficient: ln(I) falls as -coefficient * VS / UT with the drain-source voltage held."""
    if len(source) < 2 or len(source) != len(current) or len(set(source)) < 2:
        raise FitError(f"a source sweep needs two source voltages or more, not {len(set(source))}")
    if any(amps <= 0 for amps in current):
        raise FitError("the source sweep holds a current at or below zero")
    slope, _ = statistics.linear_regression(source, [math.log(amps) for amps in current])
    coefficient = -slope * thermal_voltage(celsius)
    if not 0.5 < coefficient < 1.5:
        raise FitError(f"source coefficient {coefficient:.3f} is outside 0.5 to 1.5")
    return coefficient


def weak_drain_term(voltage, celsius):
    """Drain term of the weak-inversion law, (1 - exp(-VDS / UT)), relative to its value at the fitted drain voltage."""
    thermal = thermal_voltage(celsius)
    return -math.expm1(-voltage / thermal) / -math.expm1(-DRAIN_VOLTAGE / thermal)


def drain_factor(drain, current, celsius, top=DRAIN_TABLE_TOP):
    """I(VDS) / I(0.2 V) over the weak-inversion drain term, from a drain sweep up to top.

    What is left is the drain's pull on the barrier (DIBL), which is smooth down
    to VDS = 0 and so interpolates well on a coarse grid.
    """
    try:
        reference = value_at(drain, current, DRAIN_VOLTAGE)
    except WaveformError as error:
        raise FitError(f"drain sweep: {error}") from None
    if reference <= 0:
        raise FitError("the drain sweep carries no current at 0.2 V")
    voltages, factors = [], []
    for voltage, amps in zip(drain, current):
        if 0 < voltage <= top + 1e-9:
            voltages.append(voltage)
            factors.append(amps / reference / weak_drain_term(voltage, celsius))
    if not voltages or voltages[-1] < top - 1e-9:
        raise FitError(f"the drain sweep does not reach {top:g} V")
    if any(factor <= 0 for factor in factors):
        raise FitError("the drain sweep holds a current at or below zero")
    return voltages, factors


def finger_factors(figures, widths):
    """Current per square of each finger width, relative to the fitted finger's."""
    try:
        reference = -figures[f"v{finger_name(FINGER_WIDTH)}#branch"]
        factors = [-figures[f"v{finger_name(width)}#branch"] / width / (reference / FINGER_WIDTH)
                   for width in widths]
    except KeyError as error:
        raise FitError(f"the subthreshold bench printed no current {error.args[0]}") from None
    if reference <= 0 or any(factor <= 0 for factor in factors):
        raise FitError("a finger of the width sweep carries no current")
    return factors


def finger_name(width):
    return f"finger_{width:g}".replace(".", "_")


def finger_lines(widths):
    lines = []
    for width in widths:
        name = finger_name(width)
        lines += [f"v{name} d{name} 0 {DRAIN_VOLTAGE}",
                  f"x{name} d{name} g 0 0 sg13_hv_nmos w={width:g}u l={{length}} ng=1"]
    return "\n".join(lines) + "\n"


def sweep_corner(corner, folder):
    """Runs the subthreshold bench twice at one corner and fits every law to it."""
    folder = Path(folder)
    squares = FINGER_WIDTH / LENGTH
    deck = BENCH.read_text()

    def run(gate):
        folder.mkdir(parents=True, exist_ok=True)
        for name in ("gate", "drain", "source"):
            (folder / f"{name}.txt").unlink(missing_ok=True)
        (folder / "bias.inc").write_text(
            f".param gate={gate:.6f} width={FINGER_WIDTH:g}u length={LENGTH:g}u\n")
        (folder / "fingers.inc").write_text(finger_lines(FINGER_WIDTHS))
        output = spice.run(deck, folder, corner)
        sweeps = [read_sweep(folder / f"{name}.txt") for name in ("gate", "drain", "source")]
        return sweeps, spice.figures(output)

    ((gate, current), _, _), _ = run(0.5)
    law = fit_gate(gate, current, squares, corner.temp)
    bias = law["n"] * thermal_voltage(corner.temp) * math.log(SWEEP_DENSITY / law["i0"])
    (_, (drain, drain_current), (source, source_current)), figures = run(bias)

    voltages, factors = drain_factor(drain, drain_current, corner.temp)
    return {
        "name": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "n": law["n"],
        "i0": law["i0"],
        "residual": law["residual"],
        "weak_limit": weak_limit(gate, current, squares, law["n"], corner.temp),
        "source_coefficient": fit_source(source, source_current, corner.temp),
        "sweep_gate": bias,
        "drain_voltage": voltages,
        "drain_factor": factors,
        "finger_width": list(FINGER_WIDTHS),
        "finger_factor": finger_factors(figures, FINGER_WIDTHS),
    }


def model_text(path):
    if not path.is_file():
        raise FitError(f"the kit's model file {path} is missing")
    return path.read_text()


def mismatch_parameters(kit):
    path = kit.ngspice_dir / "models" / "sg13g2_moshv_mismatch.lib"
    text = model_text(path)
    values = {}
    for device in ("nmos", "pmos"):
        for name, key in (("delvto", "threshold"), ("factuo", "mobility")):
            match = re.search(rf"sg13g2_hv_{device}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise FitError(f"{path} gives no sg13g2_hv_{device}_{name}_mm")
            values[f"{device}_{key}"] = number(match.group(1), path)
    return values


def number(text, source):
    try:
        return float(text)
    except ValueError:
        raise FitError(f"{source} gives '{text}' where a number belongs") from None


def capacitor_parameters(kit):
    models = kit.ngspice_dir / "models"
    corners = model_text(models / "cornerCAP.lib")
    card = model_text(models / "capacitors_mod.lib")
    values = {}
    for corner in ("typ", "bcs", "wcs"):
        match = re.search(rf"\.LIB cap_{corner}\s*\n\.param cap_carea\s*=\s*([0-9.eE*+-]+)", corners)
        if not match:
            raise FitError(f"cornerCAP.lib gives no cap_carea for cap_{corner}")
        product = 1.0
        for factor in match.group(1).split("*"):
            product *= number(factor, "cornerCAP.lib")
        values[f"area_{corner}"] = product
    match = re.search(r"model cmim_core C \([^)]*CJSW=([0-9.eE+-]+)", card)
    if not match:
        raise FitError("capacitors_mod.lib gives no CJSW for cmim_core")
    values["perimeter"] = number(match.group(1), "capacitors_mod.lib")
    return values


def format_table(corners, mismatch, capacitor):
    lines = [
        "# generated by python -m bazaarcells.fit from benches/subthreshold.sp and the kit's model files",
        "# edit the generator and run it again, never this file",
        "",
        "[device]",
        'model = "sg13_hv_nmos"',
        f"finger_width_um = {FINGER_WIDTH}",
        f"length_um = {LENGTH}",
        f"drain_v = {DRAIN_VOLTAGE}",
        f"window_a_per_square = [{WINDOW[0]:.3g}, {WINDOW[1]:.3g}]",
        f"residual_bound = {RESIDUAL_BOUND}",
        "",
        "[mismatch]",
    ]
    lines += [f"{key} = {value:.6g}" for key, value in mismatch.items()]
    lines += ["", "[cmim]"]
    lines += [f"{key} = {value:.6g}" for key, value in capacitor.items()]
    for corner in corners:
        lines += [
            "",
            "[[corner]]",
            f'name = "{corner["name"]}"',
            f'process = "{corner["process"]}"',
            f"vdd = {corner['vdd']:g}",
            f"temp = {corner['temp']:g}",
            f"n = {corner['n']:.5f}",
            f"i0 = {corner['i0']:.5e}",
            f"residual = {corner['residual']:.4f}",
            f"weak_limit = {corner['weak_limit']:.4e}",
            f"source_coefficient = {corner['source_coefficient']:.4f}",
            f"sweep_gate = {corner['sweep_gate']:.4f}",
            "drain_voltage = [" + ", ".join(f"{value:.3f}" for value in corner["drain_voltage"]) + "]",
            "drain_factor = [" + ", ".join(f"{value:.5f}" for value in corner["drain_factor"]) + "]",
            "finger_width = [" + ", ".join(f"{value:g}" for value in corner["finger_width"]) + "]",
            "finger_factor = [" + ", ".join(f"{value:.5f}" for value in corner["finger_factor"]) + "]",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="fits the subthreshold law of sg13_hv_nmos at every corner")
    parser.add_argument("--folder", default="build/fit", help="run folder")
    parser.add_argument("--table", default=str(TABLE), help="table to write")
    arguments = parser.parse_args(argv)

    try:
        kit = find_kit()
        corners = [sweep_corner(corner, Path(arguments.folder) / corner.name)
                   for corner in locked_corners() + list(CROSSINGS)]
        text = format_table(corners, mismatch_parameters(kit), capacitor_parameters(kit))
    except (FitError, spice.SpiceError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    Path(arguments.table).write_text(text)
    for corner in corners:
        print(f"{corner['name']:10s} n = {corner['n']:.4f}  i0 = {corner['i0']:.4e} A  "
              f"residual = {corner['residual']:.4f}  weak limit = {corner['weak_limit'] * 1e9:.1f} nA/sq  "
              f"source = {corner['source_coefficient']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
