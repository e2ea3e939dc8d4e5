from dataclasses import dataclass, field

from ..layout import RuleError, check_grid
from .guard_ring import GuardRing
from .rows import via_column
from .unit import GATE_BOTTOM, GATE_INSET, GATE_TOP, PAD_BOTTOM, STRIP_WIDTH, check_size, place_unit

MAX_UNITS = 8
MAX_GAP = 5.0
MAX_BUS = 2.0
BUS_SPACE = 0.3

# Metal2 around Via1 (M2.c, not in the kit's rule file)
VIA_METAL2_ENCLOSURE = 0.005


def min_bus(kit):
    """The narrowest bus that holds two Via1 cuts across it."""
    return 2 * kit.rule("V1_a") + kit.rule("V1_b") + 2 * VIA_METAL2_ENCLOSURE


@dataclass(frozen=True)
class Mirror:
    """Common-centroid hv NMOS mirror, 1:1, with a dummy at each end of the row."""

    w: float = 10.0
    l: float = 10.0
    units: int = 2
    gap: float = 0.5
    bus: float = 0.7
    ring: GuardRing = field(default_factory=GuardRing)
    name: str = "mirror"

    def check(self, kit):
        check_size(kit, self.w, self.l)
        for name, value in (("gap", self.gap), ("bus", self.bus)):
            check_grid("mirror", name, value)
        if self.units < 2 or self.units % 2 or self.units > MAX_UNITS:
            raise RuleError(f"mirror needs an even number of units per device, 2 to {MAX_UNITS}, to centre ABBA, got {self.units}")
        if not kit.rule("Act_b") - 1e-9 <= self.gap <= MAX_GAP + 1e-9:
            raise RuleError(f"mirror device gap {self.gap} um is outside {kit.rule('Act_b'):g} (Act.b) to {MAX_GAP:g} um")
        if not min_bus(kit) - 1e-9 <= self.bus <= MAX_BUS + 1e-9:
            raise RuleError(f"mirror bus {self.bus} um is outside {min_bus(kit):.2f} (two Via1 cuts) to {MAX_BUS:g} um")
        self.ring.check(kit)

    def order(self):
        """Device row, left to right: D, then ABBA repeated, then D."""
        core = []
        for _ in range(self.units // 2):
            core += ["A", "B", "B", "A"]
        return ["D"] + core + ["D"]

    def source_left(self, index):
        """The left half of the row has its sources on the left and the right half on the right,
        so each side holds as many devices of one orientation as of the other."""
        return index < len(self.order()) / 2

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
        bus_y = [self.w + 0.5 + index * (self.bus + BUS_SPACE) for index in range(3)]
        strip_top = bus_y[-1] + self.bus
        source_y, in_y, out_y = bus_y

        tgo = kit.rule("TGO_a")
        core = (-tgo, PAD_BOTTOM - 0.15, row + tgo, strip_top)
        canvas.box(cell, "ThickGateOx", core[0], core[1], core[2], self.w + tgo + 0.25)
        outer = self.ring.enclose(canvas, cell, core, label=False)
        ring_inner_left = core[0] - self.ring.clearance
        ring_inner_right = core[2] + self.ring.clearance

        strips = []
        for index, role in enumerate(order):
            x = index * pitch
            unit = place_unit(canvas, cell, device, x, self.l)
            left, right = unit.left, unit.right
            source, drain = (left, right) if self.source_left(index) else (right, left)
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

        # strips rise to the buses and drop their cuts on their own
        for strip, bus in strips:
            canvas.box(cell, "Metal1", strip, self.w, strip + STRIP_WIDTH, strip_top)
            via_column(canvas, cell, "Via1", strip + STRIP_WIDTH / 2, bus, bus + self.bus)

        # The sources reach the VSS pin on their own bus, and the ring meets that bus
        # only under the pin, so the source current does not flow in the substrate tie.
        ring_left, ring_right = outer[0], outer[2]
        tie = ring_left + self.ring.width / 2
        canvas.box(cell, "Metal2", ring_left, source_y, ring_inner_right, source_y + self.bus)
        via_column(canvas, cell, "Via1", tie, source_y, source_y + self.bus)
        canvas.box(cell, "Metal2", ring_left, in_y, ring_inner_right, in_y + self.bus)
        canvas.box(cell, "Metal2", ring_inner_left, out_y, ring_right, out_y + self.bus)
        canvas.pin(cell, "Metal2", "IN", ring_left, in_y, ring_left + 0.5, in_y + self.bus)
        canvas.pin(cell, "Metal2", "OUT", ring_right - 0.5, out_y, ring_right, out_y + self.bus)
        canvas.pin(cell, "Metal2", "VSS", ring_left, source_y, ring_left + self.ring.width, source_y + self.bus)
        return cell
