from dataclasses import dataclass, field

from ..layout import RuleError
from .guard_ring import GuardRing
from .rows import Block, Device, Row

MAX_UNITS = 8
MAX_FINGERS = 8


@dataclass(frozen=True)
class DiffPair:
    """Common-centroid hv MOS differential pair, ABBA with a dummy at each end of the row.

    Side A is D1 and G1, side B is D2 and G2, and both share the source S. The
    PMOS pair sits in its own NWell (net B) inside a p+ ring on VSS; the NMOS
    pair sits in a p+ ring on B.
    """

    kind: str = "pmos"
    w: float = 10.0
    l: float = 2.0
    units: int = 2
    fingers: int = 1
    name: str = "diff_pair"
    ring: GuardRing = field(default_factory=lambda: GuardRing(clearance=0.65))

    def check(self, kit):
        self.check_devices(kit)
        self.block().check(kit)

    def check_devices(self, kit):
        """The pair's own parameters, without the ring that only its own cell draws."""
        if self.kind not in ("nmos", "pmos"):
            raise RuleError(f"diff pair kind must be nmos or pmos, not {self.kind!r}")
        units = self.units
        if isinstance(units, bool) or not isinstance(units, int) or units < 2 or units % 2 or units > MAX_UNITS:
            raise RuleError(f"diff pair needs an even number of units per side, 2 to {MAX_UNITS}, got {units!r}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or not 1 <= self.fingers <= MAX_FINGERS:
            raise RuleError(f"diff pair fingers per unit must be 1 to {MAX_FINGERS}, got {self.fingers!r}")
        self.row("", "D1", "D2", "G1", "G2", "S", "B").check(kit)

    def order(self):
        return ["A", "B", "B", "A"] * (self.units // 2)

    def row(self, prefix, d1, d2, g1, g2, s, body):
        """The pair's row on given nets, for a block that places it."""
        order = self.order()
        nets = {"A": (d1, g1), "B": (d2, g2)}
        devices = []
        for index, side in enumerate(order):
            drain, gate = nets[side]
            # the right half is mirrored, so each side has as many devices of one orientation as of the other
            devices.append(Device(f"{prefix}{side.lower()}{index}", drain, gate, s, self.w, self.l, self.fingers,
                                  flip=index >= len(order) / 2))
        return Row(f"{prefix}row", self.kind, body, tuple(devices), dummy_fingers=self.fingers)

    def ports(self):
        return ("D1", "D2", "G1", "G2", "S", "B") + (("VSS",) if self.kind == "pmos" else ())

    def block(self):
        row = self.row("", "D1", "D2", "G1", "G2", "S", "B")
        if self.kind == "pmos":
            return Block(self.name, self.ports(), nmos=(), pmos=(row,), substrate="VSS", well="B", ring=self.ring)
        return Block(self.name, self.ports(), nmos=(row,), substrate="B", ring=self.ring)

    def netlist(self):
        return self.block().netlist()

    def draw(self, canvas):
        self.check(canvas.kit)
        return self.block().draw(canvas)
