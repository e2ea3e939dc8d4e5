import math
from dataclasses import dataclass

from bazaarcells import sizing
from bazaarcells.blocks import RectLoop
from bazaarcells.blocks.reference import BANK
from bazaarcells.checks.stack import BOUND_PCT, REFERENCE_CURRENT
from bazaarcells.primitives import BinaryArray
from bazaarcells.primitives.binary_array import FINGER_WIDTH, LENGTH, WEIGHTS
from bazaarcells.primitives.cap_array import si_value

# the stack check holds the sizing code's ratio within this of ngspice
FULL_SCALE_BOUND = BOUND_PCT / 100

# the channel's blocks, by the names of their cells
BLOCKS = ("reference", "binary_array", "rect_loop", "shared_ota", "stimulator_control")


@dataclass(frozen=True)
class Part:
    name: str
    block: str
    current: float


# the architecture's static power budget at tt, code 0 and the OTA on, each part on the block
# whose VDDH pin carries it. The bank sources the stack's I_REF and the X bias from the
# reference's VDDH and only sinks the other users' currents. The architecture's first row
# (2.93 uA) also holds the array's gain-boost amplifier, split off here at its 450 nA.
POWER_BUDGET = (
    Part("reference and its bank as built, with the stack's I_REF and the X bias", "reference", 2.48e-6),
    Part("gain-boost amplifier with its output stage", "binary_array", 0.45e-6),
    Part("the bank's copy of I_REF halved to 200 nA", "reference", -0.20e-6),
    Part("rect buffer", "rect_loop", 0.30e-6),
    Part("OTA follower buffer", "shared_ota", 0.20e-6),
    Part("shared OTA", "shared_ota", 0.30e-6),
    Part("replica boost amplifier", "rect_loop", 0.20e-6),
    Part("PTAT ramp output", "reference", 0.06e-6),
    Part("start-up re-arm and the DC paths of the off state", "reference", 0.05e-6),
)

# the budget leaves out small currents, such as the array's idle replica leg (about 40 nA) and
# the 50 nA by which the replica boost amplifier's output stage exceeds its row, so a block may
# be 15% off, or 25 nA where its budget is small. Halving or doubling a block is 50% or more.
POWER_SHARE = 0.15
POWER_FLOOR = 25e-9

# the hand figure takes the follower's gain as 1 / n, but at its source voltage of about 0.56 V
# the buffer's body factor is nearer 1.2, and D carries device load that the hand leaves out.
# At tt, code 15 the hand crossover is then some 6% low and its margin some 5 degrees high, a
# gap that grows as the margin falls. A factor of 2 in the hold moves the margin 12 to 14 degrees.
MARGIN_BOUND = 6.0
CROSSOVER_BOUND = 0.15

# the legs' gate load at code 15 and the loop bench's stand-in for the ramp capacitor
LEGS_GATE = 2.74e-12
RAMP_SIDE = 51.96
BUFFER_CURRENT = BANK["IBUFR"][1] * 1e-9


class BudgetError(ValueError):
    pass


def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(name, value):
    if finite(name, value) <= 0:
        raise BudgetError(f"{name} must be positive, not {value!r}")
    return float(value)


def not_negative(name, value):
    if finite(name, value) < 0:
        raise BudgetError(f"{name} must be zero or positive, not {value!r}")
    return float(value)


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in sizing.CODES:
        raise BudgetError(f"code must be an integer from 0 to 15, not {code!r}")


# full scale

@dataclass(frozen=True)
class FullScale:
    measured: float
    expected: float

    @property
    def error(self):
        return self.measured / self.expected - 1

    @property
    def passed(self):
        return abs(self.error) <= FULL_SCALE_BOUND


def full_scale(iref, ratio, code=sizing.FULL_CODE):
    """The output current at a code: I_REF times the stack-to-leg ratio for each unit leg."""
    positive("reference current", iref)
    positive("stack-to-leg ratio", ratio)
    check_code(code)
    return code * ratio * iref


def compare_full_scale(measured, iref, ratio, code=sizing.FULL_CODE):
    positive("measured full scale", measured)
    return FullScale(float(measured), full_scale(iref, ratio, code))


# static power

@dataclass(frozen=True)
class BlockPower:
    block: str
    budget: float
    measured: float

    @property
    def difference(self):
        return self.measured - self.budget

    @property
    def bound(self):
        return max(POWER_SHARE * abs(self.budget), POWER_FLOOR)

    @property
    def passed(self):
        return abs(self.difference) <= self.bound


def block_budget(parts=POWER_BUDGET):
    """The budget's current of each block, summed over its parts."""
    totals = dict.fromkeys(BLOCKS, 0.0)
    for part in parts:
        if part.block not in totals:
            raise BudgetError(f"budget part {part.name!r} sits on {part.block!r}, which is none of {', '.join(BLOCKS)}")
        totals[part.block] += finite(part.name, part.current)
    return totals


def compare_power(measured, parts=POWER_BUDGET):
    """Each block's measured supply current (A, keyed by block) against its budget, in BLOCKS order."""
    if not isinstance(measured, dict):
        raise BudgetError(f"measured currents must be a dict keyed by block, not {measured!r}")
    unknown = sorted(set(measured) - set(BLOCKS))
    missing = [block for block in BLOCKS if block not in measured]
    if unknown or missing:
        raise BudgetError(f"measured currents must name exactly {', '.join(BLOCKS)}: "
                          f"missing {', '.join(missing) or 'none'}, unknown {', '.join(map(str, unknown)) or 'none'}")
    budget = block_budget(parts)
    return tuple(BlockPower(block, budget[block], not_negative(f"{block} current", measured[block]))
                 for block in BLOCKS)


def worst_block(rows):
    """The block furthest out, as a share of its own bound; of two equally far, the first in BLOCKS."""
    if not rows:
        raise BudgetError("no blocks to compare")
    return max(sorted(rows, key=lambda row: BLOCKS.index(row.block)),
               key=lambda row: abs(row.difference) / row.bound)


# rect loop

@dataclass(frozen=True)
class LoopEstimate:
    hold: float
    load: float
    unity: float
    pole: float
    crossover: float
    margin: float


@dataclass(frozen=True)
class LoopComparison:
    estimate: LoopEstimate
    margin: float
    crossover: float

    @property
    def margin_difference(self):
        return self.margin - self.estimate.margin

    @property
    def crossover_error(self):
        return self.crossover / self.estimate.crossover - 1

    @property
    def passed(self):
        return abs(self.margin_difference) <= MARGIN_BOUND and abs(self.crossover_error) <= CROSSOVER_BOUND


def cmim_figures(kit):
    """The kit's cap_cmim capacitance per um2 and per um of perimeter (F)."""
    return si_value(kit.rules["cmim_caspec"]) * 1e-12, si_value(kit.rules["cmim_cpspec"]) * 1e-6


def cmim(width, length, area, perimeter):
    """One cap_cmim plate of width by length (um)."""
    positive("cmim width", width)
    positive("cmim length", length)
    positive("cmim area capacitance", area)
    not_negative("cmim perimeter capacitance", perimeter)
    return area * width * length + perimeter * 2 * (width + length)


def rect_loop_margin(law, area, perimeter, code=sizing.FULL_CODE, iref=REFERENCE_CURRENT, buffer=BUFFER_CURRENT,
                     loop=None, array=None, legs=LEGS_GATE, ramp_side=RAMP_SIDE):
    """Crossover (Hz) and phase margin (degrees) of the rect loop from its two poles.

    T(s) = gm_stack A_buffer / (s C_D) / (1 + s / p2), with gm_stack = I_REF / (n UT),
    A_buffer = 1 / n, C_D the hold capacitor and p2 the follower's output conductance
    I_buffer / UT over the load on VGR: the enabled legs' gate, the ramp capacitor's
    stand-in and the stack's gate at the legs' capacitance per um2.
    """
    loop = loop or RectLoop()
    array = array or BinaryArray()
    check_code(code)
    if not isinstance(law, sizing.Law):
        raise BudgetError(f"law must be a fitted sizing law, not {law!r}")
    n = positive("n", law.n)
    if n < 1:
        raise BudgetError(f"n must be at least 1, not {n!r}")
    loop.check()
    thermal = positive("thermal voltage", law.thermal_voltage)
    positive("reference current", iref)
    positive("buffer current", buffer)
    positive("legs' gate load", legs)

    side = loop.hold.side
    hold = sum(loop.hold.groups) * cmim(side, side, area, perimeter)
    density = legs / (sum(WEIGHTS) * array.unit_fingers * FINGER_WIDTH * LENGTH)
    stack = loop.segments * loop.segment_fingers * loop.segment_w * loop.length * density
    load = legs * code / sizing.FULL_CODE + cmim(ramp_side, ramp_side, area, perimeter) + stack

    unity = iref / (n * thermal) / n / hold
    pole = buffer / thermal / load
    # |T| = 1 where (w / p2)^2 = (sqrt(1 + 4 (unity / p2)^2) - 1) / 2
    above = math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    margin = 90 - math.degrees(math.atan(above))
    return LoopEstimate(hold, load, unity, pole, above * pole / (2 * math.pi), margin)


def compare_loop(estimate, margin, crossover):
    finite("measured margin", margin)
    positive("measured crossover", crossover)
    return LoopComparison(estimate, float(margin), float(crossover))
