from dataclasses import dataclass, field

from ..layout import RuleError
from ..primitives import CapArray, DiffPair
from ..primitives.rows import Block, Device, Row, check_positive

PORTS = ("VDDH", "VSS", "EN", "ENB", "D", "VGR", "IREPLICA", "VSET")

# amplifier mirrors and loads, as in the array's gain-boost amplifier
LOAD = (2.0, 8.0)
MIRROR_P = (2.0, 4.0)
SWITCH = (1.0, 0.5)


@dataclass(frozen=True)
class RectLoop:
    """The rect loop: a buffered diode that sets VGR, the legs' gate voltage at I_REF times the
    stack-to-leg ratio.

    I_REF enters node D through the replica cascode into the reference stack, six
    segments at the legs' length in series with their gates on VGR. D drives the
    rect buffer, an NMOS source follower whose source is VGR and whose current the
    bank sinks from VGR. The replica boost amplifier, a copy of the array's
    gain-boost amplifier at tail_units of its bias, holds the stack's top at VSET
    through the replica cascode's gate, so the stack sees the legs' drain voltage.
    The hold capacitor on D is the loop's dominant pole.
    """

    segments: int = 6
    segment_fingers: int = 6
    segment_w: float = 9.95
    length: float = 0.5
    cascode_w: float = 10.0
    cascode_l: float = 0.5
    buffer_w: float = 10.0
    buffer_l: float = 0.5
    buffer_fingers: int = 4
    tail_units: int = 2
    pair: DiffPair = field(default_factory=lambda: DiffPair(kind="pmos", w=10.0, l=2.0, units=2))
    hold: CapArray = field(default_factory=lambda: CapArray(groups=(54,), tops=("D",), bottom="VSS", name="cap_hold"))
    name: str = "rect_loop"

    def check(self):
        check_positive("rect loop", self, ("segments", "segment_fingers", "buffer_fingers", "tail_units"))
        if self.pair.kind != "pmos":
            raise RuleError("the replica boost amplifier senses the stack's top near 0.2 V, so its pair must be pmos")
        if self.hold.ports() != ("D", "VSS"):
            raise RuleError(f"the rect loop's hold capacitor must be one group from D to VSS, got {self.hold.ports()}")

    def stack(self):
        nodes = ["VSS"] + [f"stack{index}" for index in range(1, self.segments)] + ["XS"]
        return tuple(Device(f"segment{index}", nodes[index + 1], "VGR", nodes[index], self.segment_w, self.length,
                            self.segment_fingers) for index in range(self.segments))

    def nmos_rows(self):
        w, l = LOAD
        switch = SWITCH
        loop = (
            Device("replica_cascode", "D", "VCR", "XS", self.cascode_w, self.cascode_l),
            Device("buffer", "VDDH", "D", "VGR", self.buffer_w, self.buffer_l, self.buffer_fingers),
        )
        amplifier = (
            Device("amp_nmc", "NC", "NA", "VSS", w, l),
            Device("amp_nla", "NA", "NA", "VSS", w, l),
            Device("amp_nlb", "NB", "NB", "VSS", w, l),
            Device("amp_nmo", "VCR", "NB", "VSS", w, l),
        )
        # EN low: D, VGR, the cascode gate and the amplifier's tail held at VSS
        clamps = tuple(Device(f"{net.lower()}_off", net, "ENB", "VSS", *switch) for net in ("D", "VGR", "VCR", "TAIL"))
        return (
            Row("stack", "nmos", "VSS", self.stack(), dummy_fingers=2),
            Row("loop", "nmos", "VSS", loop + amplifier + clamps, dummies=False),
        )

    def pmos_rows(self):
        w, l = MIRROR_P
        tail = [Device(f"amp_tail{index}", "TAIL", "IREPLICA", "VDDH", w, l) for index in range(self.tail_units)]
        half = self.tail_units // 2
        devices = (*tail[:half], Device("amp_pbias", "IREPLICA", "IREPLICA", "VDDH", w, l), *tail[half:],
                   Device("amp_pmc", "NC", "NC", "VDDH", w, l), Device("amp_pmo", "VCR", "NC", "VDDH", w, l),
                   Device("ireplica_off", "IREPLICA", "EN", "VDDH", *SWITCH))
        pair = self.pair.row("amp_pin", "NA", "NB", "XS", "VSET", "TAIL", "VDDH")
        return (Row("amplifier_p", "pmos", "VDDH", devices, well_tap=True), pair)

    def block(self):
        return Block(f"{self.name}_core", PORTS, nmos=self.nmos_rows(), pmos=self.pmos_rows())

    def ports(self):
        return PORTS

    def netlist(self):
        self.check()
        lines = [f".subckt {self.name} {' '.join(PORTS)}"]
        lines += self.block().netlist().splitlines()[1:-1]
        lines.append(f"xhold D VSS {self.hold.name}")
        lines.append(f".ends {self.name}")
        return self.hold.netlist() + "\n".join(lines) + "\n"
