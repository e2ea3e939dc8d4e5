from dataclasses import dataclass

from ..layout import RuleError
from .guard_ring import GuardRing
from .rows import MAX_FINGERS, MODELS, NET_NAME, Block, Device, Row, check_count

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
        if not isinstance(self.kind, str) or self.kind not in MODELS:
            raise RuleError(f"device kind must be nmos or pmos, not {self.kind!r}")
        if not isinstance(self.name, str) or not NET_NAME.match(self.name):
            raise RuleError(f"device cell name {self.name!r} must be a letter followed by letters, digits or underscores")
        for name in ("w", "l"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RuleError(f"device {name} must be a number of microns, got {value!r}")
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
