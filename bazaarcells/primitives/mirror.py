from dataclasses import dataclass, field

from ..layout import RuleError, check_grid
from .guard_ring import GuardRing
from .rows import Block, Device, Row, check_count, check_device_fields, via_column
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


MAX_SIDES = 6
MAX_COUNT = 16
MAX_TOTAL = 32
MAX_FINGERS = 4
MAX_ROWS = 2
RING_CLEARANCE = 0.65


@dataclass(frozen=True)
class RatioMirror:
    """Common-centroid hv NMOS or PMOS mirror with one diode input and ratioed outputs.

    units holds the unit count of the input and then of each output. Every unit
    is drawn as two devices, one on each side of the array's centre and mirrored,
    so every side shares the array's centroid whatever its count. The NMOS mirror
    has its sources on VSS inside a p+ ring on VSS. The PMOS mirror has its
    sources and NWell on VDDH with an n+ tie ring, inside a p+ ring on VSS.
    """

    kind: str = "pmos"
    w: float = 2.0
    l: float = 10.0
    units: tuple = (1, 1)
    fingers: int = 1
    rows: int = 1
    ring: GuardRing = field(default_factory=lambda: GuardRing(clearance=RING_CLEARANCE))
    name: str = ""

    def __post_init__(self):
        if not self.name:
            object.__setattr__(self, "name", f"mirror_{self.kind}")

    @property
    def supply(self):
        return "VSS" if self.kind == "nmos" else "VDDH"

    def check(self, kit):
        check_device_fields("mirror", self.kind, self.name, self.w, self.l)
        self.check_units()
        check_count("mirror fingers", self.fingers, 1, MAX_FINGERS)
        check_count("mirror rows", self.rows, 1, MAX_ROWS)
        self.block().check(kit)

    def check_units(self):
        units = self.units
        if not isinstance(units, tuple) or not 2 <= len(units) <= MAX_SIDES:
            raise RuleError(
                f"mirror units must be a tuple of 2 to {MAX_SIDES} unit counts, the input first, got {units!r}"
            )
        for side, count in enumerate(units):
            check_count(f"mirror units[{side}]", count, 1, MAX_COUNT)
        if sum(units) > MAX_TOTAL:
            raise RuleError(f"mirror units add up to {sum(units)}, more than {MAX_TOTAL}")

    def outputs(self):
        count = len(self.units) - 1
        return ["OUT"] if count == 1 else [f"OUT{index}" for index in range(1, count + 1)]

    def ports(self):
        return ("IN", *self.outputs(), *(() if self.kind == "nmos" else (self.supply,)), "VSS")

    def half(self):
        """Sides of the devices left of the centre: each side's units spread evenly over the half."""
        total = sum(self.units)
        slots = []
        for side, count in enumerate(self.units):
            slots += [((index + 0.5) * total / count, side) for index in range(count)]
        return [side for _, side in sorted(slots)]

    def order(self):
        """Sides of every device, in rows of equal length, point-symmetric about the array's centre."""
        half = self.half()
        sequence = half + half[::-1]
        length = len(sequence) // self.rows
        return [sequence[index * length:(index + 1) * length] for index in range(self.rows)]

    def row_list(self):
        drains = ["IN", *self.outputs()]
        total = sum(self.units)
        rows, index = [], 0
        for number, sides in enumerate(self.order()):
            devices = []
            for side in sides:
                # the second half is the first turned about the centre, so it is flipped
                devices.append(Device(f"m{index}", drains[side], "IN", self.supply, self.w, self.l, self.fingers,
                                      flip=index >= total))
                index += 1
            rows.append(Row(f"row{number}", self.kind, self.supply, tuple(devices), dummy_fingers=self.fingers))
        return tuple(rows)

    def block(self):
        rows = self.row_list()
        if self.kind == "nmos":
            return Block(self.name, self.ports(), nmos=rows, substrate="VSS", ring=self.ring)
        return Block(self.name, self.ports(), nmos=(), pmos=rows, substrate="VSS", well=self.supply, ring=self.ring)

    def netlist(self):
        return self.block().netlist()

    def draw(self, canvas):
        self.check(canvas.kit)
        return self.block().draw(canvas)
