from dataclasses import dataclass

from ..layout import RuleError
from .guard_ring import GuardRing
from .isolation import Isolation
from .rows import MAX_FINGERS, Block, Device, Row, check_count, check_device_fields

RING_CLEARANCE = 0.65


@dataclass(frozen=True)
class Transistor:
    """One hv NMOS or PMOS with its body tie, for switches and followers.

    The NMOS sits in a p+ ring on its body B. The PMOS sits in an NWell on B
    with an n+ tie ring, and a p+ ring on VSS encloses the well. The row has
    no dummies, because nothing is matched to the device.

    An isolated NMOS and its body ring sit in a p-well over nBuLay, closed by
    an NWell ring with an n+ tie on ISO, and a p+ ring on VSS encloses it all.
    """

    kind: str = "nmos"
    w: float = 5.0
    l: float = 0.6
    fingers: int = 2
    name: str = ""
    isolated: bool = False
    iso_tie: float = 0.5
    iso_space: float = 0.39

    def __post_init__(self):
        if not self.name:
            suffix = "_isolated" if self.isolated is True else ""
            object.__setattr__(self, "name", f"device_{self.kind}{suffix}")

    def check(self, kit):
        check_device_fields("device", self.kind, self.name, self.w, self.l)
        check_count("device fingers", self.fingers, 1, MAX_FINGERS)
        if not isinstance(self.isolated, bool):
            raise RuleError(f"device isolated must be True or False, got {self.isolated!r}")
        if self.isolated and self.kind != "nmos":
            raise RuleError(f"device isolated applies to nmos only, not {self.kind}")
        if not self.isolated and (self.iso_tie, self.iso_space) != (Isolation.tie, Isolation.space):
            raise RuleError("device iso_tie and iso_space apply only to an isolated device")
        self.block().check(kit)

    def ports(self):
        if self.isolated:
            return ("D", "G", "S", "B", "ISO", "VSS")
        return ("D", "G", "S", "B") + (("VSS",) if self.kind == "pmos" else ())

    def row(self):
        device = Device("m", "D", "G", "S", self.w, self.l, self.fingers)
        return Row("row", self.kind, "B", (device,), dummies=False)

    def block(self):
        ring = GuardRing(clearance=RING_CLEARANCE)
        if self.kind == "pmos":
            return Block(self.name, self.ports(), nmos=(), pmos=(self.row(),), substrate="VSS", well="B", ring=ring)
        isolation = Isolation(tie=self.iso_tie, space=self.iso_space) if self.isolated is True else None
        return Block(self.name, self.ports(), nmos=(self.row(),), substrate="B", ring=ring, isolation=isolation)

    def netlist(self):
        return self.block().netlist()

    def draw(self, canvas):
        self.check(canvas.kit)
        return self.block().draw(canvas)
