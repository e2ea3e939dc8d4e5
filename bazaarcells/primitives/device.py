from dataclasses import dataclass

from .guard_ring import GuardRing
from .rows import MAX_FINGERS, Block, Device, Row, check_count, check_device_fields

RING_CLEARANCE = 0.65


@dataclass(frozen=True)
class Transistor:
    """One hv NMOS or PMOS with its body tie, for switches and followers.

    The NMOS sits in a p+ ring on its body B. The PMOS sits in an NWell on B
    with an n+ tie ring, and a p+ ring on VSS encloses the well. The row has
    no dummies, because nothing is matched to the device.
    """

    kind: str = "nmos"
    w: float = 5.0
    l: float = 0.6
    fingers: int = 2
    name: str = ""

    def __post_init__(self):
        if not self.name:
            object.__setattr__(self, "name", f"device_{self.kind}")

    def check(self, kit):
        check_device_fields("device", self.kind, self.name, self.w, self.l)
        check_count("device fingers", self.fingers, 1, MAX_FINGERS)
        self.block().check(kit)

    def ports(self):
        return ("D", "G", "S", "B") + (("VSS",) if self.kind == "pmos" else ())

    def row(self):
        device = Device("m", "D", "G", "S", self.w, self.l, self.fingers)
        return Row("row", self.kind, "B", (device,), dummies=False)

    def block(self):
        ring = GuardRing(clearance=RING_CLEARANCE)
        if self.kind == "pmos":
            return Block(self.name, self.ports(), nmos=(), pmos=(self.row(),), substrate="VSS", well="B", ring=ring)
        return Block(self.name, self.ports(), nmos=(self.row(),), substrate="B", ring=ring)

    def netlist(self):
        return self.block().netlist()

    def draw(self, canvas):
        self.check(canvas.kit)
        return self.block().draw(canvas)
