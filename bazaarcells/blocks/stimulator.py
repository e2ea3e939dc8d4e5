from dataclasses import dataclass, field

from ..primitives import BinaryArray
from ..primitives.rows import Block, Device, Row
from .ota import SharedOta
from .rect_loop import RectLoop
from .reference import Reference

PHASES = ("PRIME_TRACK", "PRIME_DISCHARGE", "ARM", "PHI_RISE", "PHI_RECT", "PHI_FALL")
PORTS = ("VDDH", "VSS", "OUT", "EN", "ACTIVE", *PHASES, "CODE0", "CODE1", "CODE2", "CODE3", "TRIM0", "TRIM1", "TRIM2")
CONTROL_PORTS = ("VDDH", "VSS", "EN", "ENB", "PHI_RECT", "VG", "VGR", "VGF", "IXBIAS", "VSET", "IRAMP")

# inner nets that the benches set or read
PROBES = ("vg", "vgr", "vgf", "vc", "d", "vset")

SWITCH = (5.0, 0.6, 2)
INVERTER_N = (1.0, 0.5)
INVERTER_P = (2.0, 0.5)


@dataclass(frozen=True)
class Stimulator:
    """One monophasic channel: the reference, the binary array, the rect loop, the shared OTA
    and the control that selects VG.

    In rect VG is switched to VGR, the rect loop's output, and in every other phase
    to VGF, the shared OTA's follower of the ramp capacitor node VC. Both loops run
    in every phase. The X set-point VSET is the drain of the lower device of a
    self-cascode pair that IXBIAS feeds, which the array's amplifier and the
    replica boost amplifier take as their set-point. IRAMP feeds an NMOS diode on
    which the ramp sources are biased.
    """

    reference: Reference = field(default_factory=Reference)
    array: BinaryArray = field(default_factory=BinaryArray)
    rect: RectLoop = field(default_factory=RectLoop)
    ota: SharedOta = field(default_factory=SharedOta)
    set_upper: tuple = (10.0, 0.5, 8)
    set_lower: tuple = (2.0, 10.0, 1)
    ramp_diode: tuple = (1.0, 10.0, 1)
    name: str = "stimulator"

    def control(self):
        switch = SWITCH
        nmos = (
            Device("select_rect", "VG", "PHI_RECT", "VGR", *switch),
            Device("select_ramp", "VG", "RECTB", "VGF", *switch),
            Device("rect_down", "RECTB", "PHI_RECT", "VSS", *INVERTER_N),
            Device("enable_down", "ENB", "EN", "VSS", *INVERTER_N),
            Device("set_upper", "IXBIAS", "IXBIAS", "VSET", *self.set_upper),
            Device("set_lower", "VSET", "IXBIAS", "VSS", *self.set_lower),
            Device("ramp_diode", "IRAMP", "IRAMP", "VSS", *self.ramp_diode),
        )
        pmos = (
            Device("rect_up", "RECTB", "PHI_RECT", "VDDH", *INVERTER_P),
            Device("enable_up", "ENB", "EN", "VDDH", *INVERTER_P),
        )
        return Block(f"{self.name}_control", CONTROL_PORTS,
                     nmos=(Row("control_n", "nmos", "VSS", nmos, dummies=False),),
                     pmos=(Row("control_p", "pmos", "VDDH", pmos, dummies=False, well_tap=True),))

    def ports(self):
        return PORTS

    def netlist(self):
        reference, array, rect, ota, control = self.reference, self.array, self.rect, self.ota, self.control()
        trim = "TRIM0 TRIM1 TRIM2"
        codes = "CODE0 CODE1 CODE2 CODE3"
        lines = [
            f".subckt {self.name} {' '.join(PORTS)}",
            # the bank: ISTACK into D, the buffers' sinks on their sources, the amplifiers' bias inputs
            f"xref VDDH VSS EN {trim} d vgr vgf iota iboost ireplica iramp ixbias {reference.name}",
            f"xarray OUT vg vset iboost {codes} ACTIVE VDDH VSS {array.name}",
            f"xrect VDDH VSS EN enb d vgr ireplica vset {rect.name}",
            f"xota VDDH VSS EN enb iota vc vgf {ota.name}",
            f"xcontrol VDDH VSS EN enb PHI_RECT vg vgr vgf ixbias vset iramp {control.name}",
            f".ends {self.name}",
        ]
        parts = [reference.netlist(), array.netlist(), rect.netlist(), ota.netlist(), control.netlist()]
        return "".join(parts) + "\n".join(lines) + "\n"
