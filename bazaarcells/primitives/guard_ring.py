from dataclasses import dataclass

from ..layout import RuleError, snap
from .unit import GATE_BOTTOM, GATE_TOP, PAD_BOTTOM, STRIP_WIDTH, check_size, place_unit


@dataclass(frozen=True)
class GuardRing:
    """A closed p+ substrate ring drawn outside a keep-out box."""

    width: float = 0.5
    clearance: float = 0.3
    net: str = "VSS"

    def limits(self, kit):
        contact = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        min_width = max(kit.rule("Act_a"), contact, kit.rule("M1_a"))
        # the keep-out box is the thick-oxide outline of the devices inside
        min_clearance = max(kit.rule("TGO_b"), kit.rule("Act_b"))
        return min_width, min_clearance

    def check(self, kit):
        min_width, min_clearance = self.limits(kit)
        if self.width < min_width - 1e-9:
            raise RuleError(f"guard ring width {self.width} um is below the kit's {min_width} um (one contact with Activ and Metal1 enclosure)")
        if self.clearance < min_clearance - 1e-9:
            raise RuleError(f"guard ring clearance {self.clearance} um is below the kit's {min_clearance} um (TGO.b)")
        for name, value in (("width", self.width), ("clearance", self.clearance)):
            if abs(snap(value) - value) > 1e-9:
                raise RuleError(f"guard ring {name} {value} um is off the kit's 5 nm grid")

    def outer(self, box):
        return grow(box, self.clearance + self.width)

    def draw(self, canvas, cell, box, label=True):
        kit = canvas.kit
        self.check(kit)
        x1, y1, x2, y2 = box
        if x2 <= x1 or y2 <= y1:
            raise RuleError(f"guard ring box {box} is empty")

        inner = grow(box, self.clearance)
        outer = self.outer(box)
        sides = [
            (outer[0], outer[1], outer[2], inner[1]),
            (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]),
            (inner[2], inner[1], outer[2], inner[3]),
        ]
        implant = kit.rule("pSD_c")
        size, space, margin = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
        for side in sides:
            canvas.box(cell, "Activ", *side)
            canvas.box(cell, "Metal1", *side)
        canvas.ring(cell, "pSD", grow(outer, implant), grow(inner, -implant))

        # the columns stop short of the corner rows to keep Cnt.b between them
        for index, (left, bottom, right, top) in enumerate(sides):
            if index >= 2:
                bottom, top = bottom + space - 2 * margin, top - space + 2 * margin
            canvas.cuts(cell, "Cont", left, bottom, right, top, size, space, margin)

        if label:
            canvas.pin(cell, "Metal1", self.net, outer[0], outer[1], outer[2], inner[1])
        return outer


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


SAMPLE_W, SAMPLE_L = 2.0, 0.5


def draw_guard_ring(canvas, name="guard_ring", ring=GuardRing()):
    """The ring around one hv NMOS, whose source it ties to VSS."""
    check_size(canvas.kit, SAMPLE_W, SAMPLE_L)
    cell = canvas.cell(name)
    device = canvas.pcell("nmosHV", w=f"{SAMPLE_W:g}u", l=f"{SAMPLE_L:g}u", ng=1)
    unit = place_unit(canvas, cell, device, 0.0, SAMPLE_L)
    tgo = canvas.kit.rule("TGO_a")
    core = (-tgo, PAD_BOTTOM - 0.15, unit.width + tgo, SAMPLE_W + canvas.kit.rule("Gat_c") + canvas.kit.rule("TGO_c"))
    canvas.box(cell, "ThickGateOx", *core)
    outer = ring.draw(canvas, cell, core)

    canvas.box(cell, "Metal1", unit.gate[0], GATE_BOTTOM, unit.gate[1], GATE_TOP)
    canvas.pin(cell, "Metal1", "G", unit.gate[0], GATE_BOTTOM, unit.gate[1], GATE_TOP)
    canvas.box(cell, "Metal1", outer[0], SAMPLE_W / 2 - 0.15, unit.left + STRIP_WIDTH, SAMPLE_W / 2 + 0.15)
    canvas.pin(cell, "Metal1", "D", unit.right, 0.2, unit.right + STRIP_WIDTH, SAMPLE_W - 0.2)
    return cell


def guard_ring_netlist(name="guard_ring", ring=GuardRing()):
    return (
        f".subckt {name} D G {ring.net}\n"
        f"xn D G {ring.net} {ring.net} sg13_hv_nmos w={SAMPLE_W:g}u l={SAMPLE_L:g}u ng=1\n"
        f".ends {name}\n"
    )
