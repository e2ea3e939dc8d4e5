from dataclasses import dataclass

from ..layout import RuleError, check_grid

# offsets that the kit's nmosHV PCell draws for ng = 1
STRIP_INSET = 0.07
STRIP_WIDTH = 0.16
GATE_INSET = 0.34

# gate pad below the Activ: poly, one row of contacts and a Metal1 strip
PAD_BOTTOM, PAD_TOP = -0.57, -0.18
GATE_BOTTOM, GATE_TOP = -0.55, -0.29
CUT_BOTTOM = -0.50


def micron(text):
    return float(str(text).rstrip("u"))


def check_size(kit, w, l, device="nmosHV"):
    min_w, max_w = micron(kit.rules[f"{device}_minW"]), micron(kit.rules[f"{device}_maxW"])
    min_l, max_l = micron(kit.rules[f"{device}_minL"]), micron(kit.rules[f"{device}_maxL"])
    if not min_w <= w <= max_w:
        raise RuleError(f"{device} w = {w} um is outside the kit's range {min_w} to {max_w} um")
    if not min_l <= l <= max_l:
        raise RuleError(f"{device} l = {l} um is outside the kit's range {min_l} to {max_l} um")
    # the PCell draws no contacts on a finger that is off the 10 nm grid
    if abs(round(w * 100) - w * 100) > 1e-6:
        raise RuleError(f"{device} w = {w} um must be a multiple of 10 nm")
    check_grid(device, "l", l)


@dataclass
class Unit:
    """One placed ng = 1 hv NMOS with its gate pad, in cell coordinates."""

    x: float
    width: float
    left: float
    right: float
    gate: tuple


def place_unit(canvas, cell, device, x, l):
    width = l + 2 * GATE_INSET
    canvas.place(cell, device, x, 0.0)
    gate = (x + GATE_INSET, x + GATE_INSET + l)
    canvas.box(cell, "GatPoly", gate[0], PAD_BOTTOM, gate[1], PAD_TOP)
    canvas.cuts(cell, "Cont", gate[0], CUT_BOTTOM - 0.07, gate[1], CUT_BOTTOM + 0.23, 0.16, 0.18, 0.07)
    return Unit(x=x, width=width, left=x + STRIP_INSET, right=x + width - STRIP_INSET - STRIP_WIDTH, gate=gate)
