from dataclasses import dataclass, field

from ..layout import RuleError
from .diff_pair import DiffPair
from .guard_ring import GuardRing
from .rows import Block, Device, Row

# common centroid of the 1, 2, 4 and 8 unit legs: each leg is point-symmetric about the middle unit
LEG_ORDER = (
    (8, 4, 8),
    (4, 8, 2),
    (8, 1, 8),
    (2, 8, 4),
    (8, 4, 8),
)
WEIGHTS = (1, 2, 4, 8)

FINGER_WIDTH = 10.0
LENGTH = 0.5
MAX_FINGERS = 24
MAX_CASCODE_UNITS = 24
MAX_TAIL_UNITS = 8
MAX_REPLICA_LEG_FINGERS = 64
CASCODE_ROWS = 4

PORTS = ("OUT", "VG", "VSET", "IBIAS", "CODE0", "CODE1", "CODE2", "CODE3", "ACTIVE", "VDDH", "VSS")

# switches and inverters; the replica leg sits in the switch row, whose tracks stand taller than it
SWITCH = (1.0, 0.5)
INVERTER_P = (2.0, 0.5)
# amplifier mirrors and bias, long for matching at 50 to 200 nA
LOAD = (2.0, 8.0)
MIRROR_P = (2.0, 4.0)


@dataclass(frozen=True)
class BinaryArray:
    """The channel's output stage: 1:2:4:8 subthreshold legs on node X, the hv NMOS cascode
    from X to OUT, its gain-boost amplifier and the idle replica of the cascode gate.

    Each leg's gate is VG while its code bit and ACTIVE are high, and VSS otherwise.
    The amplifier holds X at VSET while ACTIVE is high. In idle it holds the source
    of a replica cascode at VSET instead, over a replica leg on VG, so the cascode
    gate waits near the level that the next rise needs.
    """

    unit_fingers: int = 16
    cascode_fingers: int = 16
    cascode_units: int = 12
    tail_units: int = 4
    replica_fingers: int = 4
    pair: DiffPair = field(default_factory=lambda: DiffPair(kind="pmos", w=10.0, l=2.0, units=2))
    name: str = "binary_array"
    ring: GuardRing = field(default_factory=lambda: GuardRing(clearance=0.65))

    def check(self, kit):
        for label, value in (("unit_fingers", self.unit_fingers), ("cascode_fingers", self.cascode_fingers)):
            if isinstance(value, bool) or not isinstance(value, int) or not 2 <= value <= MAX_FINGERS or value % 2:
                raise RuleError(f"binary array {label} must be even, 2 to {MAX_FINGERS}, got {value}")
        units = self.cascode_units
        if isinstance(units, bool) or not isinstance(units, int) or not CASCODE_ROWS <= units <= MAX_CASCODE_UNITS or units % CASCODE_ROWS:
            raise RuleError(f"binary array cascode_units must be a multiple of {CASCODE_ROWS}, "
                            f"{CASCODE_ROWS} to {MAX_CASCODE_UNITS}, got {units}")
        if isinstance(self.tail_units, bool) or not isinstance(self.tail_units, int) or not 1 <= self.tail_units <= MAX_TAIL_UNITS:
            raise RuleError(f"binary array tail_units must be 1 to {MAX_TAIL_UNITS}, got {self.tail_units}")
        replica = self.replica_fingers
        if isinstance(replica, bool) or not isinstance(replica, int) or not 1 <= replica <= MAX_FINGERS:
            raise RuleError(f"binary array replica_fingers must be 1 to {MAX_FINGERS}, got {replica!r}")
        if self.replica_leg_fingers() > MAX_REPLICA_LEG_FINGERS:
            most = MAX_REPLICA_LEG_FINGERS * self.cascode_units * self.cascode_fingers // (sum(WEIGHTS) * self.unit_fingers)
            raise RuleError(f"binary array replica_fingers must be 1 to {most} with these unit and cascode sizes, "
                            f"got {replica}, whose replica leg at the legs' width ratio would need "
                            f"{self.replica_leg_fingers()} fingers")
        if self.pair.kind != "pmos":
            raise RuleError("the gain-boost amplifier senses X near 0.2 V, so its pair must be pmos")
        self.pair.check_devices(kit)
        self.block().check(kit)

    def replica_leg_fingers(self):
        """Fingers of the replica leg, so that the replica leg and cascode keep the width ratio of
        the full array and its cascode, to the nearest whole finger."""
        legs = sum(WEIGHTS) * self.unit_fingers
        cascode = self.cascode_units * self.cascode_fingers
        return max(1, round(self.replica_fingers * legs / cascode))

    def legs(self):
        # every leg row gets room for the most gate tracks of any, so the rows lie at one pitch
        levels = max(len(set(order)) for order in LEG_ORDER)
        rows, count = [], {weight: 0 for weight in WEIGHTS}
        for index, order in enumerate(LEG_ORDER):
            devices = []
            for weight in order:
                devices.append(Device(f"leg{weight}_{count[weight]}", "X", f"G{weight}", "VSS",
                                      FINGER_WIDTH, LENGTH, self.unit_fingers))
                count[weight] += 1
            rows.append(Row(f"legs{index}", "nmos", "VSS", tuple(devices), dummy_fingers=2,
                            widths=(("VSS", 3.0), ("X", 2.0)), gate_levels=levels))
        return rows

    def cascode(self):
        per_row = self.cascode_units // CASCODE_ROWS
        rows = []
        for index in range(CASCODE_ROWS):
            devices = tuple(
                Device(f"cas{index * per_row + unit}", "OUT", "VCG", "X", FINGER_WIDTH, LENGTH, self.cascode_fingers)
                for unit in range(per_row)
            )
            rows.append(Row(f"cascode{index}", "nmos", "VSS", devices, dummy_fingers=2,
                            widths=(("X", 2.0), ("OUT", 2.0))))
        return rows

    def switches(self):
        w, l = SWITCH
        devices = []
        for bit, weight in enumerate(WEIGHTS):
            code, inverse = f"CODE{bit}", f"CODEN{bit}"
            devices += [
                Device(f"in{weight}", inverse, code, "VSS", w, l),
                Device(f"pa{weight}", f"M{weight}", code, "VG", w, l),
                Device(f"pb{weight}", f"G{weight}", "ACTIVE", f"M{weight}", w, l),
                Device(f"da{weight}", f"G{weight}", inverse, "VSS", w, l),
                Device(f"db{weight}", f"G{weight}", "ACTIVEN", "VSS", w, l),
            ]
        devices += [
            Device("ian", "ACTIVEN", "ACTIVE", "VSS", w, l),
            Device("sx", "SENSE", "ACTIVE", "X", w, l),
            Device("sr", "SENSE", "ACTIVEN", "XR", w, l),
            Device("rga", "GR", "ACTIVEN", "VG", w, l),
            Device("rgb", "GR", "ACTIVE", "VSS", w, l),
            Device("rl", "XR", "GR", "VSS", FINGER_WIDTH, LENGTH, self.replica_leg_fingers()),
        ]
        return Row("switches", "nmos", "VSS", tuple(devices))

    def amplifier_nmos(self):
        w, l = LOAD
        devices = (
            Device("rc", "VDDH", "VCG", "XR", FINGER_WIDTH, LENGTH, self.replica_fingers),
            Device("nmc", "NC", "NA", "VSS", w, l),
            Device("nla", "NA", "NA", "VSS", w, l),
            Device("nlb", "NB", "NB", "VSS", w, l),
            Device("nmo", "VCG", "NB", "VSS", w, l),
        )
        return Row("amplifier_n", "nmos", "VSS", devices)

    def amplifier_pmos(self):
        w, l = MIRROR_P
        tail = [Device(f"ptail{index}", "TAIL", "IBIAS", "VDDH", w, l) for index in range(self.tail_units)]
        half = self.tail_units // 2
        devices = (*tail[:half], Device("pbias", "IBIAS", "IBIAS", "VDDH", w, l), *tail[half:],
                   Device("pmc", "NC", "NC", "VDDH", w, l), Device("pmo", "VCG", "NC", "VDDH", w, l))
        return Row("amplifier_p", "pmos", "VDDH", devices)

    def inverters_pmos(self):
        w, l = INVERTER_P
        devices = [Device(f"ip{weight}", f"CODEN{bit}", f"CODE{bit}", "VDDH", w, l) for bit, weight in enumerate(WEIGHTS)]
        devices.append(Device("iap", "ACTIVEN", "ACTIVE", "VDDH", w, l))
        return Row("inverters_p", "pmos", "VDDH", tuple(devices))

    def block(self):
        pair = self.pair.row("pin", "NA", "NB", "SENSE", "VSET", "TAIL", "VDDH")
        nmos = (*self.legs(), *self.cascode(), self.amplifier_nmos(), self.switches())
        pmos = (self.amplifier_pmos(), pair, self.inverters_pmos())
        return Block(self.name, PORTS, nmos=nmos, pmos=pmos, substrate="VSS", well="VDDH",
                     trunks=(("VSS", 2.0), ("X", 1.5), ("OUT", 1.5)), ring=self.ring)

    def netlist(self):
        return self.block().netlist()

    def draw(self, canvas):
        self.check(canvas.kit)
        return self.block().draw(canvas)
