import argparse
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from bazaarcells.fit import (DRAIN_VOLTAGE, RESISTOR_CROSSINGS, TABLE, ZERO_CELSIUS, locked_corners, thermal_voltage,
                             weak_drain_term)
from bazaarcells.waveform import WaveformError, value_at

LOCKED = ("tt", "slow_hot", "fast_cold")
CROSSINGS = ("slow_cold", "fast_hot")
CODES = range(16)
FULL_CODE = 15
WIDTH_STEP = 0.01

# inversion coefficient at the weak-inversion bound that the fit's weak_limit marks
WEAK_INVERSION = 0.1


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Law:
    """The weak-inversion model of sg13_hv_nmos at one corner, as fitted by bazaarcells.fit.

    Currents are per square (W/L) of fingers of the fitted width, with the
    source and bulk at 0 V and the drain at the fitted drain voltage.
    """

    name: str
    process: str
    vdd: float
    temp: float
    n: float
    i0: float
    residual: float
    weak_limit: float
    source_coefficient: float
    drain_voltage: tuple
    drain_factor: tuple
    finger_width: tuple
    finger_factor: tuple

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temp)

    @property
    def slope_voltage(self):
        return self.n * self.thermal_voltage

    def current(self, squares, gate):
        """Equation (2): I = I0 (W/L) exp(VG / (n UT))."""
        return self.i0 * squares * math.exp(gate / self.slope_voltage)

    def gate_voltage(self, squares, current):
        positive("current", current)
        positive("W/L", squares)
        return self.slope_voltage * math.log(current / (self.i0 * squares))

    def inversion(self, squares, current):
        return WEAK_INVERSION * current / (squares * self.weak_limit)

    def drain(self, voltage):
        """Drain factor I(VDS) / I(0.2 V), with the source at bulk."""
        if voltage <= 0:
            return 0.0
        # the fitted DIBL factor is flat below the first point of the drain sweep
        point = max(voltage, self.drain_voltage[0])
        try:
            barrier = value_at(self.drain_voltage, self.drain_factor, point)
        except WaveformError as error:
            raise SizingError(f"drain voltage: {error}") from None
        return barrier * weak_drain_term(voltage, self.temp)

    def drain_for(self, factor):
        """Inverse of drain(): the drain-source voltage that gives a drain factor."""
        top = self.drain_voltage[-1]
        if not 0 <= factor <= self.drain(top):
            raise SizingError(f"drain factor {factor:g} is outside the fitted 0 to {self.drain(top):g}")
        low, high = 0.0, top
        for _ in range(60):
            middle = (low + high) / 2
            if self.drain(middle) < factor:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def finger(self, width):
        """Current per square of a finger of this width (um), relative to the fitted finger."""
        try:
            return value_at(self.finger_width, self.finger_factor, width)
        except WaveformError as error:
            raise SizingError(f"finger width: {error}") from None


@dataclass(frozen=True)
class Table:
    finger_width: float
    length: float
    drain_voltage: float
    mismatch: dict
    cmim: dict
    laws: dict

    def law(self, name):
        if name not in self.laws:
            raise SizingError(f"no fit for corner '{name}': the table holds {', '.join(self.laws)}")
        return self.laws[name]


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not finite")
    return float(value)


def numbers(values, name):
    if not isinstance(values, list):
        raise TypeError(f"{name} = {values!r} is not a list of numbers")
    return tuple(number(value, name) for value in values)


def read_table(path=TABLE):
    try:
        raw = tomllib.loads(Path(path).read_text())
        device = raw["device"]
        laws = {}
        for entry in raw["corner"]:
            law = Law(
                name=entry["name"], process=entry["process"], vdd=number(entry["vdd"], "vdd"),
                temp=number(entry["temp"], "temp"), n=number(entry["n"], "n"), i0=number(entry["i0"], "i0"),
                residual=number(entry["residual"], "residual"),
                weak_limit=number(entry["weak_limit"], "weak_limit"),
                source_coefficient=number(entry["source_coefficient"], "source_coefficient"),
                drain_voltage=numbers(entry["drain_voltage"], "drain_voltage"),
                drain_factor=numbers(entry["drain_factor"], "drain_factor"),
                finger_width=numbers(entry["finger_width"], "finger_width"),
                finger_factor=numbers(entry["finger_factor"], "finger_factor"),
            )
            laws[law.name] = law
        cmim = {key: number(value, key) for key, value in raw["cmim"].items()}
        if "perimeter" not in cmim:
            raise KeyError("perimeter")
        table = Table(
            finger_width=number(device["finger_width_um"], "finger_width_um"),
            length=number(device["length_um"], "length_um"), drain_voltage=number(device["drain_v"], "drain_v"),
            mismatch={key: number(value, key) for key, value in raw["mismatch"].items()},
            cmim=cmim, laws=laws,
        )
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"cannot read the sizing table {path}: {error!r}") from None
    for law in laws.values():
        for scale, values in (("drain_voltage", "drain_factor"), ("finger_width", "finger_factor")):
            xs, ys = getattr(law, scale), getattr(law, values)
            if len(xs) < 2 or len(xs) != len(ys) or any(b <= a for a, b in zip(xs, xs[1:])):
                raise SizingError(f"cannot read the sizing table {path}: {scale} and {values} of "
                                  f"{law.name} are not two lists of one length over a rising scale")
        if law.n < 1 or law.i0 <= 0 or law.weak_limit <= 0:
            raise SizingError(f"cannot read the sizing table {path}: n, i0 or weak_limit of {law.name} "
                              "is out of range")
    for name in LOCKED:
        table.law(name)
    return table


@cache
def default_table():
    return read_table()


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, not {value!r}")


def not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SizingError(f"{name} must be zero or positive, not {value!r}")


def check_code(code):
    if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
        raise SizingError(f"code must be an integer from 0 to 15, not {code!r}")


def snap_width(width):
    return round(width / WIDTH_STEP) * WIDTH_STEP


# the paper's laws

def subthreshold_current(i0, squares, gate, n, temp=27.0):
    """Equation (2) of the paper, with VT the thermal voltage kT/q."""
    positive("W/L", squares)
    positive("n", n)
    return i0 * squares * math.exp(gate / (n * thermal_voltage(temp)))


def ramp_voltage(offset, current, capacitance, time):
    """Equation (6): Vrise = Voffset + Ibias t / C."""
    positive("capacitance", capacitance)
    not_negative("time", time)
    return offset + current * time / capacitance


def charge(current, time):
    """Equation (1): Q = I T."""
    positive("time", time)
    return current * time


def pulse_charge(full_scale, efolds, rise, rect, fall, arm=0.0, code=FULL_CODE, kick=0.0):
    """Charge of one pulse: arm, exponential rise, rect and exponential fall.

    The current at a code is code / 15 of full_scale. During the arm the gate
    sits efolds below its rect level, the rise climbs those e-folds linearly in
    ln(I) and the fall descends them again. For the first kick seconds of the
    arm every leg is on, whatever the code, to pull node X down from its idle
    level; code 0 gets no kick.
    """
    check_code(code)
    not_negative("full-scale current", full_scale)
    positive("ramp swing in e-folds", efolds)
    for name, value in (("rise time", rise), ("rect time", rect), ("fall time", fall)):
        positive(name, value)
    not_negative("arm time", arm)
    not_negative("kick time", kick)
    if kick > arm:
        raise SizingError(f"kick time {kick:g} s is longer than the arm time {arm:g} s")
    if code == 0:
        return 0.0

    current = full_scale * code / FULL_CODE
    ramp_share = -math.expm1(-efolds) / efolds
    start = math.exp(-efolds)
    arm_charge = current * (arm - kick) * start + full_scale * kick * start
    return arm_charge + current * (rise * ramp_share + rect + fall * ramp_share)


# output array

@dataclass(frozen=True)
class ArrayDesign:
    full_scale: float
    units: int
    unit_fingers: int
    finger_width: float
    length: float
    inversion: dict
    gate_voltage: dict

    @property
    def unit_width(self):
        return self.unit_fingers * self.finger_width

    @property
    def unit_squares(self):
        return self.unit_width / self.length

    @property
    def squares(self):
        return self.units * self.unit_squares

    @property
    def gate_area(self):
        return self.units * self.unit_width * self.length

    @property
    def lsb(self):
        return self.full_scale / self.units

    def sigma(self, corner="tt", table=None):
        """Relative sigma of the full-scale current from the array's own mismatch."""
        law = (table or default_table()).law(corner)
        return mismatch_sigma("nmos", self.units * self.unit_width, self.length, n=law.n, temp=law.temp,
                              table=table)


def output_array(full_scale, gate_area, units=FULL_CODE, corners=LOCKED, table=None):
    """Sizes the binary array for a full-scale current in weak inversion at a gate area (um2).

    Each unit leg is a whole number of fingers of the fitted width and length, so
    the drawn area can differ from the one asked for by half a finger per unit.
    """
    table = table or default_table()
    positive("full-scale current", full_scale)
    positive("gate area", gate_area)
    if not isinstance(units, int) or units < 1:
        raise SizingError(f"units must be a positive integer, not {units!r}")

    finger_area = table.finger_width * table.length
    fingers = max(1, round(gate_area / (units * finger_area)))
    squares = units * fingers * table.finger_width / table.length

    inversion, gate = {}, {}
    for name in corners:
        law = table.law(name)
        inversion[name] = law.inversion(squares, full_scale)
        gate[name] = law.gate_voltage(squares, full_scale)
        if inversion[name] > WEAK_INVERSION:
            raise SizingError(
                f"{full_scale * 1e6:g} uA cannot stay in weak inversion in {gate_area:g} um2 of gate: "
                f"the inversion coefficient at {name} is {inversion[name]:.3f}, above {WEAK_INVERSION}; "
                f"at least {least_array_area(full_scale, corners, table):.0f} um2 is needed")
    return ArrayDesign(full_scale, units, fingers, table.finger_width, table.length, inversion, gate)


def least_array_area(full_scale, corners=LOCKED, table=None):
    """Smallest gate area (um2) at which full_scale stays in weak inversion at every corner."""
    table = table or default_table()
    positive("full-scale current", full_scale)
    least_limit = min(table.law(name).weak_limit for name in corners)
    return full_scale / least_limit * table.length ** 2


# ramp (finding R15)

RAMP_EFOLDS = 4.0
RAMP_CAPACITANCE = 4e-12


def cmim_unit(side, cap_corner="typ", table=None):
    """Capacitance of one square cap_cmim unit of the given side (um), area and perimeter terms.

    The kit's cmim_core takes its sizes in um, so its CJ is per um2 and its CJSW per um.
    """
    table = table or default_table()
    positive("unit side", side)
    key = f"area_{cap_corner}"
    if key not in table.cmim:
        raise SizingError(f"no cap_cmim corner '{cap_corner}'")
    return table.cmim[key] * side * side + table.cmim["perimeter"] * 4 * side


@dataclass(frozen=True)
class RampDesign:
    """The ramp capacitor and the ratio of each ramp source to the reference's PTAT branch.

    The branch carries the pair's voltage across R1, so the ramp current and the
    swing dV = I_ramp T / C follow n UT / (R1 C) over the corners.
    """

    ratio: float
    period: float
    units: int
    unit_side: float
    r1: "TrimDesign"
    drain: float

    def capacitance(self, cap_corner="typ", table=None):
        return self.units * cmim_unit(self.unit_side, cap_corner, table)

    def branch(self, law, res_corner="typ", code=None):
        """Current of the PTAT branch at a law's process and temperature, R1 at a trim code."""
        code = self.r1.mid_code if code is None else code
        return pair_voltage(law, self.drain) / self.r1.value(code, res_corner, law.temp)

    def current(self, law, res_corner="typ", code=None):
        return self.ratio * self.branch(law, res_corner, code)

    def swing(self, law, res_corner="typ", cap_corner="typ", code=None, table=None):
        return self.current(law, res_corner, code) * self.period / self.capacitance(cap_corner, table)

    def efolds(self, law, res_corner="typ", cap_corner="typ", code=None, table=None):
        """Swing over the legs' n UT at the law's corner."""
        return self.swing(law, res_corner, cap_corner, code, table) / law.slope_voltage


def ramp(efolds=RAMP_EFOLDS, period=100e-6, capacitance=RAMP_CAPACITANCE, unit_side=10.0,
         reference_current=400e-9, corner="tt", drain=None, table=None, rppd=None):
    """Sizes the ramp for efolds of swing in one period at corner, from a copy of the PTAT branch.

    The capacitor is the least whole number of cap_cmim units that holds at
    least capacitance. R1 is the reference's, sized for reference_current, and
    the ratio of each ramp source to the PTAT branch is set for the swing.
    """
    table = table or default_table()
    positive("ramp swing in e-folds", efolds)
    positive("phase time", period)
    positive("ramp capacitance", capacitance)
    drain = DIODE_DRAIN if drain is None else drain
    unit = cmim_unit(unit_side, table=table)
    units = max(1, math.ceil(capacitance / unit - 1e-9))
    r1 = trimmed_resistor(reference_current, corner=corner, table=table, rppd=rppd)
    design = RampDesign(1.0, period, units, unit_side, r1, drain)
    law = table.law(corner)
    ratio = efolds / design.efolds(law, table=table)
    return RampDesign(ratio, period, units, unit_side, r1, drain)


def law_for(corner, table=None):
    """The fitted law of a corner's MOS process and temperature, whatever its name, supply and passives."""
    table = table or default_table()
    for law in table.laws.values():
        if law.process == corner.process and law.temp == corner.temp:
            return law
    raise SizingError(f"no fit for {corner.process} at {corner.temp:g} C ({corner.name})")


# reference stack of the rect loop (finding R1)

def stack_share(law, segments, drain=DRAIN_VOLTAGE):
    """Stack current / (I0 (W/L) exp(VG / (n UT))) of one segment, with the stack's top at drain.

    The current per segment falls as exp(-coefficient VS / UT) with its source
    voltage and follows the fitted drain factor with its own drain-source voltage.
    """
    if not isinstance(segments, int) or segments < 1:
        raise SizingError(f"segments must be a positive integer, not {segments!r}")

    def node_after(share):
        node = 0.0
        for _ in range(segments):
            factor = share * math.exp(law.source_coefficient * node / law.thermal_voltage)
            if factor > law.drain(law.drain_voltage[-1]):
                return math.inf
            node += law.drain_for(factor)
        return node

    low, high = 0.0, 1.0
    for _ in range(80):
        middle = (low + high) / 2
        if node_after(middle) > drain:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def stack_ratio(law, leg, segment, segments):
    """Leg current / stack current at one gate voltage, both drains at the fitted drain voltage.

    leg and segment are (width, fingers, length) in um.
    """
    weights = []
    for name, (width, fingers, length) in (("leg", leg), ("segment", segment)):
        positive(f"{name} width", width)
        positive(f"{name} length", length)
        if not isinstance(fingers, int) or fingers < 1:
            raise SizingError(f"{name} fingers must be a positive integer, not {fingers!r}")
        weights.append(width / length * law.finger(width / fingers))
    return weights[0] / (weights[1] * stack_share(law, segments))


@dataclass(frozen=True)
class StackDesign:
    segments: int
    segment_fingers: int
    segment_width: float
    leg_fingers: int
    leg_width: float
    length: float
    target: float
    ratio: dict

    @property
    def gate_area(self):
        return self.segments * self.segment_width * self.length


def reference_stack(leg_fingers, target=16.0, segments=6, trim_corner="tt",
                    corners=LOCKED + CROSSINGS, table=None):
    """Sizes the stack of L = 0.5 um segments whose current is the unit leg's / target.

    The segment width is set for the target ratio at trim_corner and is split
    into fingers near the fitted finger width; the ratio is then predicted at
    every corner.
    """
    table = table or default_table()
    if not isinstance(leg_fingers, int) or leg_fingers < 1:
        raise SizingError(f"leg fingers must be a positive integer, not {leg_fingers!r}")
    positive("target ratio", target)

    leg_width = leg_fingers * table.finger_width
    leg = (leg_width, leg_fingers, table.length)
    law = table.law(trim_corner)

    # the width for the target at the fitted finger width, then fingers near
    # that width, then the width again for the current per square of those fingers
    share = stack_share(law, segments)
    width = leg_width / (target * share)
    fingers = max(1, round(width / table.finger_width))
    for _ in range(4):
        finger = width / fingers
        width = leg_width / (target * share * law.finger(finger))
    finger = snap_width(width / fingers)
    width = round(finger * fingers, 6)
    ratio = {name: stack_ratio(table.law(name), leg, (width, fingers, table.length), segments)
             for name in corners}
    return StackDesign(segments, fingers, width, leg_fingers, leg_width, table.length, target, ratio)


# mismatch

def mismatch_sigma(device, width, length, n=None, overdrive=None, temp=27.0, table=None):
    """Relative sigma of one device's drain current from the kit's mismatch parameters.

    Give n for weak inversion (sigma(VT) / (n UT)) or the overdrive voltage for
    strong inversion (2 sigma(VT) / Vov). The mobility term adds in quadrature.
    Width and length are in um.
    """
    table = table or default_table()
    if device not in ("nmos", "pmos"):
        raise SizingError(f"device must be 'nmos' or 'pmos', not {device!r}")
    positive("width", width)
    positive("length", length)
    if (n is None) == (overdrive is None):
        raise SizingError("give exactly one of n (weak inversion) and overdrive (strong inversion)")

    root_area = math.sqrt(width * length)
    threshold = table.mismatch[f"{device}_threshold"] / root_area
    mobility = table.mismatch[f"{device}_mobility"] / root_area
    if n is not None:
        if not isinstance(n, (int, float)) or n < 1:
            raise SizingError(f"n must be at least 1, not {n!r}")
        gain = 1 / (n * thermal_voltage(temp))
    else:
        positive("overdrive", overdrive)
        gain = 2 / overdrive
    return math.hypot(gain * threshold, mobility)


# trimmed rppd resistor of the reference

PTAT_RATIO = 8
RPPD_NOMINAL_TEMP = 27.0
LENGTH_GRID = 0.005


@dataclass(frozen=True)
class RppdModel:
    """Sheet and head resistance of rppd, as the kit's ngspice model computes them.

    The subcircuit widens w by width_offset and the r3_cmc model by a second
    xw, and each end adds head / w (Ohm um) with its own temperature coefficient.
    """

    sheet: dict
    width_offset: float
    head: float
    tc1: float
    tc2: float
    head_tc1: float

    def resistance(self, width, length, corner="typ", temp=RPPD_NOMINAL_TEMP):
        positive("rppd width", width)
        positive("rppd length", length)
        if corner not in self.sheet:
            raise SizingError(f"no rppd corner '{corner}': the model holds {', '.join(self.sheet)}")
        delta = temp - RPPD_NOMINAL_TEMP
        body = self.sheet[corner] * length / (width + self.width_offset) * (1 + self.tc1 * delta + self.tc2 * delta ** 2)
        return body + 2 * self.head / width * (1 + self.head_tc1 * delta)


def model_number(text, name, path):
    found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise SizingError(f"cannot read {name} from {path}")
    return float(found[1])


def read_rppd(kit=None):
    """Reads rppd's sheet resistance at typ, bcs and wcs and its head and width terms from the kit."""
    from bazaarcells.kit import find_kit

    kit = kit or find_kit()
    corners_path = kit.ngspice_dir / "models" / "cornerRES.lib"
    model_path = kit.ngspice_dir / "models" / "resistors_mod.lib"
    try:
        corners, model = corners_path.read_text(), model_path.read_text()
    except OSError as error:
        raise SizingError(f"cannot read the rppd model: {error}") from None
    sheet = {}
    for name in ("typ", "bcs", "wcs"):
        section = re.search(rf"^\.LIB res_{name}\s*$(.*?)^\.ENDL", corners, re.M | re.S | re.I)
        if not section:
            raise SizingError(f"{corners_path} has no section res_{name}")
        sheet[name] = model_number(section[1], "rsh_rppd", corners_path)
    body = re.search(r"^\.subckt rppd\b(.*?)^\.ends rppd", model, re.M | re.S)
    if not body:
        raise SizingError(f"{model_path} has no subcircuit rppd")
    text = body[1]
    offset = re.search(r"\bweff\s*=\s*w\s*\+\s*([0-9.eE+-]+)", text)
    if not offset:
        raise SizingError(f"cannot read weff from {model_path}")
    return RppdModel(
        sheet=sheet,
        width_offset=float(offset[1]) * 1e6 + model_number(text, "xw", model_path),
        head=model_number(text, "rzspec", model_path) * 1e6,
        tc1=model_number(text, "tc1", model_path),
        tc2=model_number(text, "tc2", model_path),
        head_tc1=model_number(text, "tc1rc", model_path),
    )


@cache
def default_rppd():
    return read_rppd()


def ptat_resistance(current, n, temp):
    """R1 of the reference, whose PTAT branch carries current: n UT ln 8 / I."""
    positive("reference current", current)
    positive("n", n)
    return n * thermal_voltage(temp) * math.log(PTAT_RATIO) / current


@dataclass(frozen=True)
class TrimDesign:
    current: float
    resistance: float
    width: float
    length: float
    segments: int
    bits: int
    rppd: RppdModel

    @property
    def mid_code(self):
        return 2 ** (self.bits - 1) if self.bits else 0

    def count(self, code):
        """Segments in the string at a code: the fixed ones and every group whose bit is low."""
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < 2 ** self.bits:
            raise SizingError(f"trim code must be an integer from 0 to {2 ** self.bits - 1}, not {code!r}")
        return self.segments + (2 ** self.bits - 1 - code)

    def segment(self, corner="typ", temp=RPPD_NOMINAL_TEMP):
        return self.rppd.resistance(self.width, self.length, corner, temp)

    def value(self, code, corner="typ", temp=RPPD_NOMINAL_TEMP):
        """String resistance at a code with ideal switches."""
        return self.count(code) * self.segment(corner, temp)

    @property
    def step(self):
        """One segment as a share of the string at the mid code."""
        return 1 / self.count(self.mid_code)

    def nearest_code(self, target, corner="typ", temp=RPPD_NOMINAL_TEMP):
        """The code whose string is nearest target at an rppd corner and temperature."""
        return min(range(2 ** self.bits), key=lambda code: abs(self.value(code, corner, temp) - target))


def trimmed_resistor(current=400e-9, width=0.5, step=0.06, bits=3, corner="tt", table=None, rppd=None):
    """Sizes the reference's PTAT resistor R1 as a string of equal rppd segments with binary trim groups.

    The mid code holds round(1 / step) segments, so one segment is a step, and
    the segment length gives R1 / segments at the typical sheet resistance.
    """
    table = table or default_table()
    law = table.law(corner)
    return trimmed_string(ptat_resistance(current, law.n, law.temp), width, step, bits, current, rppd)


# reference core: CTAT resistor, temperature weights and mirror units

DIODE_DRAIN = 0.4
MOST_UNITS = 8


def ctat_resistance(current, gate):
    """R2 of the reference, which carries current with the diode's gate voltage across it."""
    positive("CTAT current", current)
    positive("gate voltage", gate)
    return gate / current


def pair_voltage(law, drain=DIODE_DRAIN, ratio=PTAT_RATIO):
    """Voltage across R1 when both drains of the pair sit at drain volts.

    The wider device's drain-source voltage is drain less the voltage across
    R1, so the fitted drain factor gives it less current per square than the
    diode: V = n UT ln(ratio f(drain - V) / f(drain)).
    """
    positive("drain voltage", drain)
    positive("pair ratio", ratio)
    voltage = law.slope_voltage * math.log(ratio)
    for _ in range(40):
        if voltage >= drain:
            raise SizingError(f"the pair's drains at {drain:g} V leave the wider device no drain voltage")
        voltage = law.slope_voltage * math.log(ratio * law.drain(drain - voltage) / law.drain(drain))
    return voltage


def diode_gate(law, squares, current, drain=DIODE_DRAIN):
    """Gate voltage of a diode of fitted fingers at a current, with its drain at drain volts."""
    factor = law.drain(drain)
    if factor <= 0:
        raise SizingError(f"the diode needs a drain voltage above 0 V, not {drain!r}")
    return law.gate_voltage(squares * factor, current)


def resistor_tc(rppd, width, length, corner="typ"):
    """First-order temperature coefficient (1/K) of one rppd segment at 27 C, heads included."""
    low = rppd.resistance(width, length, corner, RPPD_NOMINAL_TEMP - 1)
    high = rppd.resistance(width, length, corner, RPPD_NOMINAL_TEMP + 1)
    return (high - low) / 2 / rppd.resistance(width, length, corner)


@dataclass(frozen=True)
class Weights:
    """First-order temperature coefficients (1/K) of the two currents at tt, and the PTAT share of I_REF that cancels them."""

    ptat_tc: float
    ctat_tc: float
    gate: float
    gate_slope: float
    n_slope: float

    @property
    def ptat_share(self):
        return -self.ctat_tc / (self.ptat_tc - self.ctat_tc)

    @property
    def ctat_share(self):
        return 1 - self.ptat_share


def temperature_weights(squares, current, ptat_resistor_tc, ctat_resistor_tc=None, drain=DIODE_DRAIN, table=None):
    """Temperature coefficients of n UT ln 8 / R1 and VGS / R2 at tt, 27 C.

    The fit holds tt only at 27 C, so the slopes of n and of the diode's gate
    voltage over temperature are the mean of the ss pair (slow_cold, slow_hot)
    and the ff pair (fast_cold, fast_hot), each taken from -40 to 85 C. The
    diode carries the PTAT current, so its current follows n T / R1 over the
    pair's temperatures. R2 takes R1's coefficient unless it is given.
    """
    table = table or default_table()
    positive("W/L", squares)
    positive("PTAT current", current)
    if ctat_resistor_tc is None:
        ctat_resistor_tc = ptat_resistor_tc
    for name, value in (("R1", ptat_resistor_tc), ("R2", ctat_resistor_tc)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"the temperature coefficient of {name} must be a number, not {value!r}")
    typical = table.law("tt")
    gate = diode_gate(typical, squares, current, drain)
    kelvin = typical.temp + ZERO_CELSIUS

    n_slopes, gate_slopes = [], []
    for cold_name, hot_name in (("slow_cold", "slow_hot"), ("fast_cold", "fast_hot")):
        cold, hot = table.law(cold_name), table.law(hot_name)
        span = hot.temp - cold.temp
        if span <= 0:
            raise SizingError(f"{hot_name} is not hotter than {cold_name}")
        n_slopes.append((hot.n - cold.n) / span)
        gates = []
        for law in (cold, hot):
            delta = law.temp - typical.temp
            scale = (law.temp + ZERO_CELSIUS) / kelvin * law.n / typical.n / (1 + ptat_resistor_tc * delta)
            gates.append(diode_gate(law, squares, current * scale, drain))
        gate_slopes.append((gates[1] - gates[0]) / span)
    n_slope = statistics.fmean(n_slopes)
    gate_slope = statistics.fmean(gate_slopes)

    return Weights(
        ptat_tc=1 / kelvin + n_slope / typical.n - ptat_resistor_tc,
        ctat_tc=gate_slope / gate - ctat_resistor_tc,
        gate=gate, gate_slope=gate_slope, n_slope=n_slope,
    )


def mirror_units(weight, most=MOST_UNITS):
    """The PMOS mirror (output units, input units) whose ratio is nearest weight, with at most most input units.

    Of two ratios equally near, the one with fewer input units is taken.
    """
    positive("mirror weight", weight)
    if isinstance(most, bool) or not isinstance(most, int) or most < 1:
        raise SizingError(f"most units must be a positive integer, not {most!r}")
    best = None
    for inputs in range(1, most + 1):
        out = round(weight * inputs)
        if out < 1:
            continue
        error = abs(out / inputs - weight)
        if best is None or error < best[0] - 1e-12:
            best = (error, out, inputs)
    if best is None:
        raise SizingError(f"a weight of {weight:g} needs more than {most} input units")
    return best[1], best[2]


def trimmed_string(resistance, width=0.5, step=0.06, bits=3, current=0.0, rppd=None):
    """One rppd string of resistance at its mid code, cut like trimmed_resistor() into equal segments."""
    rppd = rppd or default_rppd()
    positive("string resistance", resistance)
    positive("segment width", width)
    positive("trim step", step)
    if not isinstance(bits, int) or isinstance(bits, bool) or not 1 <= bits <= 3:
        raise SizingError(f"trim bits must be an integer from 1 to 3, not {bits!r}")
    count = round(1 / step)
    segments = count - (2 ** (bits - 1) - 1)
    if segments < 1:
        raise SizingError(f"a step of {step:g} leaves no fixed segment beside {bits} trim bits")
    head = 2 * rppd.head / width
    body = resistance / count - head
    if body <= 0:
        raise SizingError(f"a segment of {resistance / count:.0f} Ohm is below the heads' {head:.0f} Ohm at w = {width:g} um")
    length = round(body * (width + rppd.width_offset) / rppd.sheet["typ"] / LENGTH_GRID) * LENGTH_GRID
    return TrimDesign(current, resistance, width, round(length, 6), segments, bits, rppd)


@dataclass(frozen=True)
class ReferenceDesign:
    current: float
    ptat_current: float
    ptat_voltage: float
    pair_squares: float
    weights: Weights
    ptat_units: tuple
    ctat_units: tuple
    ctat_current: float
    r1: TrimDesign
    r2: TrimDesign
    strings: int

    @property
    def gate(self):
        return self.weights.gate

    @property
    def ptat_weight(self):
        return self.ptat_units[0] / self.ptat_units[1]

    @property
    def ctat_weight(self):
        return self.ctat_units[0] / self.ctat_units[1]

    @property
    def r2_value(self):
        return self.strings * self.r2.value(self.r2.mid_code)

    @property
    def ptat_share(self):
        """The PTAT share of I_REF that the rounded mirror units give."""
        return self.ptat_weight * self.ptat_current / self.current

    @property
    def residual_tc(self):
        """First-order temperature coefficient (1/K) of I_REF left by the rounding of the units."""
        share = self.ptat_share
        return share * self.weights.ptat_tc + (1 - share) * self.weights.ctat_tc

    @property
    def supply(self):
        """Current of the core's own branches: the PTAT pair and the CTAT branch."""
        return 2 * self.ptat_current + self.ctat_current


def reference_core(current=400e-9, ptat_current=400e-9, pair_fingers=20, ctat_units=(2, 4), strings=2,
                   most_units=MOST_UNITS, step=0.06, bits=3, width=0.5, drain=DIODE_DRAIN, table=None, rppd=None):
    """Sizes the PTAT plus CTAT core for I_REF = current at tt.

    R1 is sized for ptat_current by n UT ln 8 / I (trimmed_resistor), and
    the PTAT branch then carries pair_voltage() / R1 with the pair's drains at
    drain volts. The CTAT branch is the diode of the pair, pair_fingers
    fingers of the fitted size, whose gate voltage at that current sits
    across R2. The PTAT mirror's units are the nearest ratio to the share that
    cancels the first-order temperature coefficient, the CTAT mirror has
    ctat_units (output, input), and R2 is set so that the two sum to current.
    R2 is strings equal trimmed strings in series.
    """
    table = table or default_table()
    rppd = rppd or default_rppd()
    positive("reference current", current)
    if isinstance(pair_fingers, bool) or not isinstance(pair_fingers, int) or pair_fingers < 1:
        raise SizingError(f"pair fingers must be a positive integer, not {pair_fingers!r}")
    if isinstance(strings, bool) or not isinstance(strings, int) or strings < 1:
        raise SizingError(f"R2 strings must be a positive integer, not {strings!r}")
    if (not isinstance(ctat_units, tuple) or len(ctat_units) != 2
            or any(isinstance(unit, bool) or not isinstance(unit, int) or unit < 1 for unit in ctat_units)):
        raise SizingError(f"CTAT units must be two positive integers (output, input), not {ctat_units!r}")

    r1 = trimmed_resistor(ptat_current, width, step, bits, "tt", table, rppd)
    voltage = pair_voltage(table.law("tt"), drain)
    branch = voltage / r1.value(r1.mid_code)
    squares = pair_fingers * table.finger_width / table.length
    ptat_tc = resistor_tc(rppd, width, r1.length)

    # R2's segment is longer than R1's, so its heads weigh less in its
    # coefficient: size once with R1's, then again with R2's own
    ctat_tc = ptat_tc
    for _ in range(2):
        weights = temperature_weights(squares, branch, ptat_tc, ctat_tc, drain, table)
        share = weights.ptat_share
        if not 0 < share < 1:
            raise SizingError(f"the PTAT share that cancels the temperature coefficient is {share:.3f}, outside 0 to 1")
        ptat_units = mirror_units(share * current / branch, most_units)
        ptat_part = ptat_units[0] / ptat_units[1] * branch
        if ptat_part >= current:
            raise SizingError(f"the PTAT mirror alone gives {ptat_part * 1e9:.0f} nA of the {current * 1e9:.0f} nA")
        ctat_current = (current - ptat_part) * ctat_units[1] / ctat_units[0]
        resistance = ctat_resistance(ctat_current, weights.gate)
        r2 = trimmed_string(resistance / strings, width, step, bits, ctat_current, rppd)
        ctat_tc = resistor_tc(rppd, width, r2.length)
    return ReferenceDesign(current, branch, voltage, squares, weights, ptat_units, ctat_units, ctat_current,
                           r1, r2, strings)


# the ramp's e-fold table

def ramp_rows(design, corners, table=None):
    """(case, law name, passive corners, PTAT current, swing, e-folds, e-folds of a flat current) of each case.

    The flat current is the design's tt current at every corner, for comparison.
    """
    table = table or default_table()
    flat = design.current(table.law("tt"))
    rows = []
    for corner in corners:
        law, res, cap = law_for(corner, table), corner.res, corner.cap
        capacitance = design.capacitance(cap, table)
        rows.append((corner.name, law.name, f"{res}/{cap}", design.current(law, res),
                     design.swing(law, res, cap, table=table), design.efolds(law, res, cap, table=table),
                     flat * design.period / capacitance / law.slope_voltage))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="prints the ramp's swing in e-folds at the locked corners "
                                     "and at the crossings of the corner study, untrimmed")
    parser.parse_args(argv)
    try:
        table = default_table()
        design = ramp(table=table)
        rows = ramp_rows(design, locked_corners() + list(RESISTOR_CROSSINGS), table)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"ramp: {design.units} cap_cmim units of {design.unit_side:g} um, each source {design.ratio:.5f} of the "
          f"PTAT branch, R1 {design.r1.value(design.r1.mid_code) / 1e3:.2f} kOhm at code {design.r1.mid_code}")
    print(f"{'case':12s} {'law':10s} {'R/C':8s} {'I nA':>7s} {'dV mV':>7s} {'e-folds':>8s} {'flat':>6s}")
    for name, law, passive, current, swing, efolds, flat in rows:
        print(f"{name:12s} {law:10s} {passive:8s} {current * 1e9:7.3f} {swing * 1e3:7.1f} {efolds:8.2f} {flat:6.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
