from dataclasses import dataclass, field

from ..layout import RuleError
from .guard_ring import GuardRing
from .unit import GATE_BOTTOM, GATE_INSET, GATE_TOP, PAD_BOTTOM, STRIP_WIDTH, check_size, place_unit


@dataclass(frozen=True)
class Mirror:
    """Common-centroid hv NMOS mirror, 1:1, with a dummy at each end of the row."""

    w: float = 10.0
    l: float = 10.0
    units: int = 2
    gap: float = 0.5
    bus: float = 0.6
    ring: GuardRing = field(default_factory=GuardRing)
    name: str = "mirror"

    def check(self, kit):
        check_size(kit, self.w, self.l)
        if self.units < 2 or self.units % 2:
            raise RuleError(f"mirror needs an even number of units per device to centre ABBA, got {self.units}")
        if self.gap < kit.rule("Act_b"):
            raise RuleError(f"mirror device gap {self.gap} um is below Act.b ({kit.rule('Act_b')} um)")
        self.ring.check(kit)

    def order(self):
        """Device row, left to right: D, then ABBA repeated, then D."""
        core = []
        for _ in range(self.units // 2):
            core += ["A", "B", "B", "A"]
        return ["D"] + core + ["D"]

    def netlist(self):
        lines = [f".subckt {self.name} IN OUT VSS"]
        size = f"w={self.w:g}u l={self.l:g}u ng=1"
        drains = {"A": "IN", "B": "OUT"}
        for index, role in enumerate(self.order()):
            if role == "D":
                lines.append(f"xd{index} VSS VSS VSS VSS sg13_hv_nmos {size}")
            else:
                lines.append(f"x{role.lower()}{index} {drains[role]} IN VSS VSS sg13_hv_nmos {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self, canvas):
        kit = canvas.kit
        self.check(kit)
        cell = canvas.cell(self.name)
        device = canvas.pcell("nmosHV", w=f"{self.w:g}u", l=f"{self.l:g}u", ng=1)
        width = self.l + 2 * GATE_INSET
        pitch = width + self.gap
        order = self.order()
        count = len(order)
        row = count * pitch - self.gap

        # three M2 buses above the row
        bus_space = 0.3
        bus_y = [self.w + 0.5 + index * (self.bus + bus_space) for index in range(3)]
        strip_top = bus_y[-1] + self.bus
        source_y, in_y, out_y = bus_y

        tgo = canvas.kit.rule("TGO_a")
        core = (-tgo, PAD_BOTTOM - 0.15, row + tgo, strip_top)
        canvas.box(cell, "ThickGateOx", core[0], core[1], core[2], self.w + tgo + 0.25)
        outer = self.ring.draw(canvas, cell, core)
        ring_inner_left = core[0] - self.ring.clearance
        ring_inner_right = core[2] + self.ring.clearance

        strips = []
        for index, role in enumerate(order):
            x = index * pitch
            unit = place_unit(canvas, cell, device, x, self.l)
            left, right = unit.left, unit.right
            source_left = index < count / 2
            source, drain = (left, right) if source_left else (right, left)
            if role == "D":
                canvas.box(cell, "Metal1", x, GATE_BOTTOM, x + width, GATE_TOP)
                for strip in (left, right):
                    canvas.box(cell, "Metal1", strip, GATE_BOTTOM, strip + STRIP_WIDTH, 0.0)
                if index == 0:
                    canvas.box(cell, "Metal1", ring_inner_left - 0.05, GATE_BOTTOM, x + width, GATE_TOP)
                else:
                    canvas.box(cell, "Metal1", x, GATE_BOTTOM, ring_inner_right + 0.05, GATE_TOP)
                continue
            strips.append((source, source_y))
            strips.append((drain, in_y if role == "A" else out_y))
            if role == "A":
                canvas.box(cell, "Metal1", drain, GATE_BOTTOM, drain + STRIP_WIDTH, 0.0)

        # one gate strip for every A and B device
        first, last = pitch, (count - 1) * pitch - self.gap
        canvas.box(cell, "Metal1", first, GATE_BOTTOM, last, GATE_TOP)

        # strips rise to the buses and drop a via on their own
        for strip, bus in strips:
            canvas.box(cell, "Metal1", strip, self.w, strip + STRIP_WIDTH, strip_top)
            centre = strip + STRIP_WIDTH / 2
            self._via(canvas, cell, centre, bus + self.bus / 2)

        ring_left, ring_right = outer[0], outer[2]
        canvas.box(cell, "Metal2", ring_left, source_y, ring_right, source_y + self.bus)
        for x in (ring_left + self.ring.width / 2, ring_right - self.ring.width / 2):
            self._via(canvas, cell, x, source_y + self.bus / 2)
        canvas.box(cell, "Metal2", ring_left, in_y, ring_inner_right, in_y + self.bus)
        canvas.box(cell, "Metal2", ring_inner_left, out_y, ring_right, out_y + self.bus)
        canvas.pin(cell, "Metal2", "IN", ring_left, in_y, ring_left + 0.5, in_y + self.bus)
        canvas.pin(cell, "Metal2", "OUT", ring_right - 0.5, out_y, ring_right, out_y + self.bus)
        canvas.pin(cell, "Metal2", "VSS", ring_left, source_y, ring_left + 0.5, source_y + self.bus)
        return cell

    @staticmethod
    def _via(canvas, cell, x, y):
        half_via = 0.095
        canvas.box(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        canvas.box(cell, "Via1", x - half_via, y - half_via, x + half_via, y + half_via)
