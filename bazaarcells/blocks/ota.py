from dataclasses import dataclass, field

from ..layout import RuleError
from ..primitives import CapArray, DiffPair
from ..primitives.rows import Block, Device, Row, check_positive

PORTS = ("VDDH", "VSS", "EN", "ENB", "IOTA", "VC", "VGF")

SWITCH = (1.0, 0.5)


@dataclass(frozen=True)
class SharedOta:
    """The shared OTA: a folded cascode with an hv PMOS input pair, closed as a unity-gain
    follower of VC through its own NMOS source-follower buffer, whose source is VGF.

    The bank sinks the bias from the PMOS diode on IOTA, whose units source the
    tail (tail_units) and the feed of the NMOS bias. The folding sinks are long
    series stacks at that bias, and the cascodes above them share their gate, so
    each sink keeps a drain voltage set by the cascode's gate-source voltage. A
    cascoded PMOS mirror folds the two branches into the output GF, which the
    compensation capacitor loads. The bank sinks the buffer's current from VGF.

    The sinks and the mirror's units are series stacks of parallel fingers, which
    keep a device's W/L at several times its gate area, so that their mismatch
    adds less to the OTA's offset while their voltages stay as they were.
    """

    unit_w: float = 2.0
    unit_l: float = 10.0
    load_series: int = 2
    load_fingers: int = 2
    tail_units: int = 2
    pair: DiffPair = field(default_factory=lambda: DiffPair(kind="pmos", w=10.0, l=10.0, units=2))
    sink_w: float = 4.0
    sink_l: float = 10.0
    sink_series: int = 8
    sink_fingers: int = 2
    cascode_w: float = 10.0
    cascode_l: float = 0.5
    cascode_fingers: int = 2
    load_cascode_w: float = 10.0
    load_cascode_l: float = 1.0
    buffer_w: float = 10.0
    buffer_l: float = 1.0
    buffer_fingers: int = 2
    compensation: CapArray = field(default_factory=lambda: CapArray(groups=(10,), tops=("GF",), bottom="VSS",
                                                                    name="cap_compensation"))
    name: str = "shared_ota"

    def check(self):
        check_positive("shared OTA", self, ("tail_units", "sink_series", "sink_fingers", "load_series", "load_fingers",
                                           "cascode_fingers", "buffer_fingers"))
        if self.pair.kind != "pmos":
            raise RuleError("the shared OTA's inputs sit at 0.3 to 0.8 V, so its pair must be pmos")
        if self.compensation.ports() != ("GF", "VSS"):
            raise RuleError(f"the compensation capacitor must be one group from GF to VSS, got {self.compensation.ports()}")

    def series(self, name, drain, gate, source, width, length, count, fingers=1):
        """A long device as count devices in series, from drain to source."""
        nodes = [drain] + [f"{name}_{index}" for index in range(1, count)] + [source]
        return tuple(Device(f"{name}{index}", nodes[index], gate, nodes[index + 1], width, length, fingers)
                     for index in range(count))

    def nmos_rows(self):
        # the bias stack carries one unit, half of each sink's current, at the sinks' density
        sink = (self.sink_l, self.sink_series, self.sink_fingers)
        sinks = (*self.series("sink_a", "FA", "NBIAS", "VSS", self.sink_w, *sink),
                 *self.series("sink_b", "FB", "NBIAS", "VSS", self.sink_w, *sink),
                 *self.series("bias", "NBIAS", "NBIAS", "VSS", self.sink_w / 2, *sink))
        cascode = (self.cascode_w, self.cascode_l, self.cascode_fingers)
        others = (
            Device("cascode_a", "OA", "NBIAS", "FA", *cascode),
            Device("cascode_b", "GF", "NBIAS", "FB", *cascode),
            Device("buffer", "VDDH", "GF", "VGF", self.buffer_w, self.buffer_l, self.buffer_fingers),
            # EN low: the tail, bias, folding nodes, output and buffer held at VSS
            *(Device(f"{net.lower()}_off", net, "ENB", "VSS", *SWITCH) for net in ("TAIL", "NBIAS", "FA", "FB", "GF", "VGF")),
        )
        return (Row("sinks", "nmos", "VSS", sinks, dummy_fingers=1), Row("output", "nmos", "VSS", others, dummies=False))

    def pmos_rows(self):
        unit = (self.unit_w, self.unit_l)
        tail = [Device(f"tail{index}", "TAIL", "IOTA", "VDDH", *unit) for index in range(self.tail_units)]
        half = self.tail_units // 2
        load_cascode = (self.load_cascode_w, self.load_cascode_l)
        sources = (*tail[:half], Device("bias_in", "IOTA", "IOTA", "VDDH", *unit), *tail[half:],
                   Device("bias_feed", "NBIAS", "IOTA", "VDDH", *unit),
                   *self.series("load_a", "PA", "PA", "VDDH", *unit, self.load_series, self.load_fingers),
                   *self.series("load_b", "PB", "PA", "VDDH", *unit, self.load_series, self.load_fingers))
        others = (Device("load_cascode_a", "OA", "OA", "PA", *load_cascode),
                  Device("load_cascode_b", "GF", "OA", "PB", *load_cascode),
                  # EN low: the bias diode, the load's gates and its inner node held at VDDH
                  *(Device(f"{net.lower()}_off", net, "EN", "VDDH", *SWITCH) for net in ("IOTA", "PA", "OA", "PB")))
        # side A on VC and side B on VGF, so that VGF follows VC
        pair = self.pair.row("pin", "FA", "FB", "VC", "VGF", "TAIL", "VDDH")
        return (Row("sources", "pmos", "VDDH", sources, well_tap=True), pair,
                Row("load", "pmos", "VDDH", others, dummies=False, well_tap=True))

    def block(self):
        return Block(f"{self.name}_core", PORTS + ("GF",), nmos=self.nmos_rows(), pmos=self.pmos_rows())

    def ports(self):
        return PORTS

    def netlist(self):
        self.check()
        core = self.block().netlist().splitlines()
        lines = [f".subckt {self.name} {' '.join(PORTS)}", *core[1:-1], f"xcompensation GF VSS {self.compensation.name}",
                 f".ends {self.name}"]
        return self.compensation.netlist() + "\n".join(lines) + "\n"
