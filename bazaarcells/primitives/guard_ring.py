from dataclasses import dataclass

from ..layout import RuleError, check_grid, cut_starts
from .unit import GATE_BOTTOM, GATE_TOP, PAD_BOTTOM, STRIP_WIDTH, check_size, place_unit

MAX_WIDTH = 2.0
MAX_CLEARANCE = 5.0

SAMPLE_W, SAMPLE_L = 2.0, 0.5


@dataclass(frozen=True)
class GuardRing:
    """A closed p+ substrate ring, drawn around a keep-out box or around one sample hv NMOS.

    With kind "n" it is an n+ tie ring, without the pSD implant, for the inside of an NWell.
    """

    width: float = 0.5
    clearance: float = 0.3
    net: str = "VSS"
    name: str = "guard_ring"
    kind: str = "p"

    def limits(self, kit):
        contact = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
        min_width = max(kit.rule("Act_a"), contact, kit.rule("M1_a"))
        # the keep-out box is the thick-oxide outline of the devices inside
        min_clearance = max(kit.rule("TGO_b"), kit.rule("Act_b"))
        return min_width, min_clearance

    def check(self, kit):
        if self.kind not in ("p", "n"):
            raise RuleError(f"guard ring kind must be p or n, not {self.kind!r}")
        min_width, min_clearance = self.limits(kit)
        for name, value in (("width", self.width), ("clearance", self.clearance)):
            check_grid("guard ring", name, value)
        if not min_width - 1e-9 <= self.width <= MAX_WIDTH + 1e-9:
            raise RuleError(
                f"guard ring width {self.width} um is outside {min_width:g} to {MAX_WIDTH:g} um "
                "(one contact with Activ and Metal1 enclosure at the least)"
            )
        if not min_clearance - 1e-9 <= self.clearance <= MAX_CLEARANCE + 1e-9:
            raise RuleError(
                f"guard ring clearance {self.clearance} um is outside {min_clearance:g} to {MAX_CLEARANCE:g} um "
                "(TGO.b at the least)"
            )

    def outer(self, box):
        return grow(box, self.clearance + self.width)

    def enclose(self, canvas, cell, box, label=True):
        """Draws the ring around box and returns its outer edge."""
        kit = canvas.kit
        self.check(kit)
        x1, y1, x2, y2 = box
        if x2 <= x1 or y2 <= y1:
            raise RuleError(f"guard ring box {box} is empty")

        inner = grow(box, self.clearance)
        outer = self.outer(box)
        sides = {
            "bottom": (outer[0], outer[1], outer[2], inner[1]),
            "top": (outer[0], inner[3], outer[2], outer[3]),
            "left": (outer[0], inner[1], inner[0], inner[3]),
            "right": (inner[2], inner[1], outer[2], inner[3]),
        }
        implant = kit.rule("pSD_c")
        size, space, margin = kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c")
        # a ring wide enough for more than Cnt_b1_nr rows makes large arrays (Cnt.b1)
        if len(cut_starts(0, self.width, size, space, margin)) > kit.rule("Cnt_b1_nr"):
            space = kit.rule("Cnt_b1")
        for side in sides.values():
            canvas.box(cell, "Activ", *side)
            canvas.box(cell, "Metal1", *side)
        if self.kind == "p":
            canvas.ring(cell, "pSD", grow(outer, implant), grow(inner, -implant))

        # the columns stop short of the corner rows to keep Cnt.b between them
        for name, (left, bottom, right, top) in sides.items():
            if name in ("left", "right"):
                bottom, top = bottom + space - 2 * margin, top - space + 2 * margin
            if not canvas.cuts(cell, "Cont", left, bottom, right, top, size, space, margin):
                raise RuleError(f"guard ring {self.name}: no contact fits on its {name} side")

        if label:
            canvas.pin(cell, "Metal1", self.net, *sides["bottom"])
        return outer

    def draw(self, canvas):
        """The ring around one hv NMOS, whose source it ties to the ring's net."""
        kit = canvas.kit
        check_size(kit, SAMPLE_W, SAMPLE_L)
        self.check(kit)
        cell = canvas.cell(self.name)
        device = canvas.pcell("nmosHV", w=f"{SAMPLE_W:g}u", l=f"{SAMPLE_L:g}u", ng=1)
        unit = place_unit(canvas, cell, device, 0.0, SAMPLE_L)
        tgo = kit.rule("TGO_a")
        core = (-tgo, PAD_BOTTOM - 0.15, unit.width + tgo, SAMPLE_W + kit.rule("Gat_c") + kit.rule("TGO_c"))
        canvas.box(cell, "ThickGateOx", *core)
        outer = self.enclose(canvas, cell, core)

        canvas.box(cell, "Metal1", unit.gate[0], GATE_BOTTOM, unit.gate[1], GATE_TOP)
        canvas.pin(cell, "Metal1", "G", unit.gate[0], GATE_BOTTOM, unit.gate[1], GATE_TOP)
        canvas.box(cell, "Metal1", outer[0], SAMPLE_W / 2 - 0.15, unit.left + STRIP_WIDTH, SAMPLE_W / 2 + 0.15)
        canvas.pin(cell, "Metal1", "D", unit.right, 0.2, unit.right + STRIP_WIDTH, SAMPLE_W - 0.2)
        return cell

    def netlist(self):
        return (
            f".subckt {self.name} D G {self.net}\n"
            f"xn D G {self.net} {self.net} sg13_hv_nmos w={SAMPLE_W:g}u l={SAMPLE_L:g}u ng=1\n"
            f".ends {self.name}\n"
        )


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)
