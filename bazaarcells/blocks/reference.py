from dataclasses import dataclass, field

from ..layout import RuleError
from ..primitives import Resistor
from ..primitives.rows import Device

PORTS = ("VDDH", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", "IREF")


def check_units(name, value):
    if (not isinstance(value, tuple) or len(value) != 2
            or any(isinstance(unit, bool) or not isinstance(unit, int) or unit < 1 for unit in value)):
        raise RuleError(f"reference {name} must be two positive whole numbers (output, input), got {value!r}")


@dataclass(frozen=True)
class Reference:
    """PTAT plus CTAT current reference with a 3-bit trim, start-up and enable.

    The PTAT pair (pair_fingers and ratio times as many fingers) shares its
    gate node CTAT, which a follower drives so that the smaller device carries
    the PTAT current. R1 sits in the source of the wider device and R2, in
    r2_strings equal strings, from CTAT to VSS. hv PMOS mirrors of unit devices
    copy ptat_units[0] / ptat_units[1] of the PTAT current and
    ctat_units[0] / ctat_units[1] of the R2 current into IREF, which sources
    I_REF into the mirror bank.
    """

    pair_fingers: int = 20
    ratio: int = 8
    pair_w: float = 10.0
    pair_l: float = 0.5
    cascode_w: float = 10.0
    cascode_l: float = 1.0
    follower_w: float = 10.0
    follower_l: float = 1.0
    follower_fingers: int = 2
    unit_w: float = 4.0
    unit_l: float = 10.0
    cascode_unit_w: float = 4.0
    cascode_unit_l: float = 1.0
    ptat_units: tuple = (3, 7)
    ctat_units: tuple = (2, 4)
    r1: Resistor = field(default_factory=lambda: Resistor(name="reference_r1"))
    r2: Resistor = field(default_factory=lambda: Resistor(l=56.25, name="reference_r2"))
    r2_strings: int = 2
    switch_w: float = 1.0
    switch_l: float = 0.5
    enable_w: float = 10.0
    start_w: float = 2.0
    start_l: float = 1.0
    detect_w: float = 10.0
    detect_l: float = 0.5
    detect_fingers: int = 2
    kick_side: float = 10.0
    name: str = "reference"

    def check(self):
        for label in ("pair_fingers", "ratio", "follower_fingers", "detect_fingers", "r2_strings"):
            value = getattr(self, label)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise RuleError(f"reference {label} must be a positive whole number, got {value!r}")
        check_units("ptat_units", self.ptat_units)
        check_units("ctat_units", self.ctat_units)
        for resistor in (self.r1, self.r2):
            if resistor.ratio or resistor.bits != 3:
                raise RuleError(f"reference resistor {resistor.name} must be one string with 3 trim bits")
        if self.r1.name == self.r2.name:
            raise RuleError(f"reference resistors R1 and R2 need their own cell names, both are {self.r1.name!r}")

    def devices(self):
        """Every MOS of the core as (device, kind, body)."""
        unit = self.unit_w
        cascode = self.cascode_unit_w
        ptat_out, ptat_in = self.ptat_units
        ctat_out, ctat_in = self.ctat_units

        def pmos(name, drain, gate, source, units, width, length):
            return Device(name, drain, gate, source, width, length, units), "pmos", "VDDH"

        def nmos(name, drain, gate, source, width, length, fingers=1, body="VSS"):
            return Device(name, drain, gate, source, width, length, fingers), "nmos", body

        return [
            # PTAT pair; the wide device's body is on its own source, so that the
            # pair's gate difference n UT ln 8 stands across R1, and it must be
            # drawn in an isolated p-well
            nmos("pair1", "drain1", "ctat", "VSS", self.pair_w, self.pair_l, self.pair_fingers),
            nmos("pair8", "drain8", "ctat", "ptat", self.pair_w, self.pair_l, self.ratio * self.pair_fingers,
                 body="ptat"),
            # the diode-connected cascode holds both pair drains at one voltage
            nmos("cascode1", "sense", "sense", "drain1", self.cascode_w, self.cascode_l),
            nmos("cascode8", "pcascode", "sense", "drain8", self.cascode_w, self.cascode_l),
            nmos("follower", "ccascode", "sense", "follow", self.follower_w, self.follower_l, self.follower_fingers),

            # PMOS mirrors, plain devices until the mirror primitive draws hv PMOS ratios
            pmos("ptat_in", "pgate", "pgate", "VDDH", ptat_in, unit, self.unit_l),
            pmos("ptat_in_cascode", "pcascode", "pcascode", "pgate", ptat_in, cascode, self.cascode_unit_l),
            pmos("ptat_copy", "pcopy", "pgate", "VDDH", ptat_in, unit, self.unit_l),
            pmos("ptat_copy_cascode", "sense", "pcascode", "pcopy", ptat_in, cascode, self.cascode_unit_l),
            pmos("ctat_in", "cgate", "cgate", "VDDH", ctat_in, unit, self.unit_l),
            pmos("ctat_in_cascode", "ccascode", "ccascode", "cgate", ctat_in, cascode, self.cascode_unit_l),
            pmos("ptat_out", "pout", "pgate", "VDDH", ptat_out, unit, self.unit_l),
            pmos("ptat_out_cascode", "IREF", "pcascode", "pout", ptat_out, cascode, self.cascode_unit_l),
            pmos("ctat_out", "cout", "cgate", "VDDH", ctat_out, unit, self.unit_l),
            pmos("ctat_out_cascode", "IREF", "ccascode", "cout", ctat_out, cascode, self.cascode_unit_l),

            # enable: EN low turns every mirror off at its gate and opens the
            # follower, whose path through the mirrors' cascodes would
            # otherwise hold CTAT up from the pulled-up gates
            pmos("ptat_off", "pgate", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            pmos("ctat_off", "cgate", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            nmos("follower_enable", "follow", "EN", "ctat", self.enable_w, self.switch_l),

            # start-up: KICK is charged while EN is low, or lifted by the kick
            # capacitor as VDDH rises, and pulls the PTAT cascode gate down until
            # the gate node CTAT comes up and the detector discharges KICK
            pmos("precharge", "kick", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            nmos("detect", "kick", "ctat", "VSS", self.detect_w, self.detect_l, self.detect_fingers),
            nmos("start", "pcascode", "kick", "start", self.start_w, self.start_l),
            nmos("start_enable", "start", "EN", "VSS", self.start_w, self.switch_l),
        ]

    def netlist(self):
        self.check()
        trim = "TRIM0 TRIM1 TRIM2"
        lines = [f".subckt {self.name} {' '.join(PORTS)}"]
        for device, kind, body in self.devices():
            lines.append(device.line(kind, body))
        lines.append(f"xr1 ptat VSS {trim} VSS {self.r1.name}")
        nodes = ["ctat"] + [f"r2_{index}" for index in range(1, self.r2_strings)] + ["VSS"]
        for index in range(self.r2_strings):
            lines.append(f"xr2_{index} {nodes[index]} {nodes[index + 1]} {trim} VSS {self.r2.name}")
        lines.append(f"xkick VDDH kick cap_cmim w={self.kick_side:g}u l={self.kick_side:g}u")
        lines.append(f".ends {self.name}")
        return self.r1.netlist() + self.r2.netlist() + "\n".join(lines) + "\n"
