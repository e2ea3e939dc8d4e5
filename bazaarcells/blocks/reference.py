from dataclasses import dataclass, field, replace

from ..layout import RuleError
from ..primitives import RatioMirror, Resistor
from ..primitives.isolation import Isolation
from ..primitives.rows import Block, Device, Row, check_positive
from .assembly import CELL_GAP, Placed, assemble

# the mirror bank's ports: what each sources or sinks at code 4, the voltage the benches
# hold it at (as a deck writes it), and its user, from the architecture's table of users
BANK = {
    "ISTACK": ("source", 400.0, "1.2", "reference stack of the rect loop"),
    "IBUFR": ("sink", 300.0, "0.6", "rect-loop buffer, the current of its source follower"),
    "IBUFF": ("sink", 200.0, "0.6", "OTA follower buffer, the current of its source follower"),
    "IOTA": ("sink", 50.0, "{vdd - 1}", "bias input of the shared OTA, into its PMOS diode"),
    "IBOOST": ("sink", 50.0, "{vdd - 1}", "bias input of the gain-boost amplifier (binary_array IBIAS)"),
    "IREPLICA": ("sink", 50.0, "{vdd - 1}", "bias input of the replica boost amplifier"),
    "IRAMP": ("source", 56.2, "0.7", "PTAT-only output, into the channel's NMOS diode that biases both ramp sources"),
    "IXBIAS": ("source", 200.0, "0.5", "X set-point and idle cascode bias, into diode-connected devices"),
}
PORTS = ("VDDH", "VSS", "EN", "TRIM0", "TRIM1", "TRIM2", *BANK)
# inner nets that the benches set or read, labelled in the layout
PROBES = ("sense", "kick", "pgate", "cgate")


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
    ctat_units[0] / ctat_units[1] of the R2 current into ISTACK, which sources
    I_REF to the rect loop's stack, and at half that weight into the mirror
    bank, whose hv NMOS and PMOS mirrors serve the other users (BANK). One more
    PTAT unit sources IRAMP, a copy of the PTAT branch alone.

    The layout places the isolated PTAT pair's wide device, the core (every
    other MOS, in one block of NMOS rows and PMOS rows), R1 and the two
    strings of R2 side by side, and joins them in a channel above.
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
    start_w: float = 2.0
    start_l: float = 1.0
    detect_w: float = 10.0
    detect_l: float = 0.5
    detect_fingers: int = 2
    kick_w: float = 10.0
    kick_l: float = 5.0
    rearm_w: float = 1.0
    rearm_l: float = 2.0
    bank_w: float = 0.5
    bank_l: float = 5.0
    bank_pmos_w: float = 1.0
    bank_pmos_l: float = 5.0
    bank_cascode_w: float = 10.0
    bank_cascode_l: float = 1.0
    pair_rows: int = 4
    name: str = "reference"

    def check(self):
        check_positive("reference", self, ("pair_fingers", "ratio", "follower_fingers", "detect_fingers", "r2_strings", "pair_rows"))
        check_units("ptat_units", self.ptat_units)
        check_units("ctat_units", self.ctat_units)
        for resistor in (self.r1, self.r2):
            if resistor.ratio or resistor.bits != 3:
                raise RuleError(f"reference resistor {resistor.name} must be one string with 3 trim bits")
        if self.r1.name == self.r2.name:
            raise RuleError(f"reference resistors R1 and R2 need their own cell names, both are {self.r1.name!r}")

    def devices(self):
        """Every MOS of the core block as (device, kind, body), the bank aside."""
        unit = self.unit_w
        cascode = self.cascode_unit_w
        ptat_out, ptat_in = self.ptat_units
        ctat_out, ctat_in = self.ctat_units

        def pmos(name, drain, gate, source, units, width, length):
            return Device(name, drain, gate, source, width, length, units), "pmos", "VDDH"

        def pmos_half(name, drain, gate, source, units, width, length):
            # half of units: units // 2 in parallel and, for an odd count, two units in series.
            # The pair is kept to the odd unit because in the kit's model it carries 0.84% more
            # than half a unit's current at the mirrors' bias.
            devices = []
            if units // 2:
                devices.append(pmos(name, drain, gate, source, units // 2, width, length))
            if units % 2:
                middle = f"{name}_middle"
                devices += [pmos(f"{name}_upper", middle, gate, source, 1, width, length),
                            pmos(f"{name}_lower", drain, gate, middle, 1, width, length)]
            return devices

        def nmos(name, drain, gate, source, width, length, fingers=1):
            return Device(name, drain, gate, source, width, length, fingers), "nmos", "VSS"

        devices = [
            # the PTAT pair's small device; the wide one (pair8) sits in its own isolated p-well
            nmos("pair1", "drain1", "ctat", "VSS", self.pair_w, self.pair_l, self.pair_fingers),
            # the diode-connected cascode holds both pair drains at one voltage
            nmos("cascode1", "sense", "sense", "drain1", self.cascode_w, self.cascode_l),
            nmos("cascode8", "pcascode", "sense", "drain8", self.cascode_w, self.cascode_l),
            nmos("follower", "ccascode", "sense", "ctat", self.follower_w, self.follower_l, self.follower_fingers),

            # PMOS mirrors: the PTAT input and its copy close the loop, and the outputs
            # of each mirror sum I_REF into ISTACK and half of it into the bank
            pmos("ptat_in", "pgate", "pgate", "VDDH", ptat_in, unit, self.unit_l),
            pmos("ptat_in_cascode", "pcascode", "pcascode", "pgate", ptat_in, cascode, self.cascode_unit_l),
            pmos("ptat_copy", "pcopy", "pgate", "VDDH", ptat_in, unit, self.unit_l),
            pmos("ptat_copy_cascode", "sense", "pcascode", "pcopy", ptat_in, cascode, self.cascode_unit_l),
            pmos("ctat_in", "cgate", "cgate", "VDDH", ctat_in, unit, self.unit_l),
            pmos("ctat_in_cascode", "ccascode", "ccascode", "cgate", ctat_in, cascode, self.cascode_unit_l),
            pmos("ptat_out", "pout", "pgate", "VDDH", ptat_out, unit, self.unit_l),
            pmos("ptat_out_cascode", "ISTACK", "pcascode", "pout", ptat_out, cascode, self.cascode_unit_l),
            pmos("ctat_out", "cout", "cgate", "VDDH", ctat_out, unit, self.unit_l),
            pmos("ctat_out_cascode", "ISTACK", "ccascode", "cout", ctat_out, cascode, self.cascode_unit_l),
            *pmos_half("ptat_bank", "pbank", "pgate", "VDDH", ptat_out, unit, self.unit_l),
            *pmos_half("ptat_bank_cascode", "ibank_top", "pcascode", "pbank", ptat_out, cascode, self.cascode_unit_l),
            *pmos_half("ctat_bank", "cbank", "cgate", "VDDH", ctat_out, unit, self.unit_l),
            *pmos_half("ctat_bank_cascode", "ibank_top", "ccascode", "cbank", ctat_out, cascode, self.cascode_unit_l),

            # the PTAT branch alone, one unit of the PTAT input's
            pmos("ptat_ramp", "pramp", "pgate", "VDDH", 1, unit, self.unit_l),
            pmos("ptat_ramp_cascode", "IRAMP", "pcascode", "pramp", 1, cascode, self.cascode_unit_l),

            # enable: EN low turns every mirror off at its gate and holds SENSE at VSS, which
            # turns the follower off; with SENSE left floating, the follower, fed through the
            # mirrors' cascodes from the pulled-up gates, held CTAT up
            pmos("enable_up", "enb", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            nmos("enable_down", "enb", "EN", "VSS", self.switch_w, self.switch_l),
            pmos("ptat_off", "pgate", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            pmos("ctat_off", "cgate", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            nmos("sense_off", "sense", "enb", "VSS", self.switch_w, self.switch_l),

            # every node that sits between two devices that are off while EN is low is held
            # too, so that the off state has one solution
            pmos("pcascode_off", "pcascode", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            pmos("ccascode_off", "ccascode", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            nmos("drain1_off", "drain1", "enb", "VSS", self.switch_w, self.switch_l),
            nmos("drain8_off", "drain8", "enb", "VSS", self.switch_w, self.switch_l),
            nmos("ibank_off", "ibank", "enb", "VSS", self.switch_w, self.switch_l),

            # start-up: KICK is charged while EN is low, or lifted by the kick
            # capacitor (the gate of an hv PMOS on VDDH) as VDDH rises, and pulls
            # the PTAT cascode gate down until the gate node CTAT comes up and
            # the detector discharges KICK
            pmos("precharge", "kick", "EN", "VDDH", 1, self.switch_w, self.switch_l),
            pmos("kick", "VDDH", "kick", "VDDH", 1, self.kick_w, self.kick_l),
            nmos("detect", "kick", "ctat", "VSS", self.detect_w, self.detect_l, self.detect_fingers),
            nmos("start_enable", "pcascode", "EN", "start", self.start_w, self.switch_l),
            nmos("start", "start", "kick", "VSS", self.start_w, self.start_l),

            # re-arm: at zero current SENSE sits at VSS and PCASCODE near VDDH, so this pair
            # lifts KICK from PCASCODE; in operation PCASCODE - SENSE stays under the two
            # thresholds and the pair carries leakage alone
            pmos("rearm_diode", "rearm", "rearm", "pcascode", 1, self.rearm_w, self.rearm_l),
            pmos("rearm", "kick", "sense", "rearm", 1, self.rearm_w, self.rearm_l),
        ]
        return devices + self.inner_clamps(devices)

    def inner_clamps(self, devices):
        """PMOS switches to VDDH, gate on EN, for the inner node of every unit and cascode pair and of
        every series pair, which sits between two devices that are off while EN is low."""
        held = {"VDDH", "pgate", "cgate", "pcascode", "rearm"}
        nets = []
        for device, kind, _ in devices:
            if kind == "pmos" and device.source not in held and device.source not in nets:
                nets.append(device.source)
        return [(Device(f"{net}_off", net, "EN", "VDDH", self.switch_w, self.switch_l), "pmos", "VDDH")
                for net in nets]

    def bank(self):
        """The bank's mirrors as (mirror, its nets for IN and each output, prefix).

        I_REF / 2 from the bank's copy enters the NMOS diode on ibank, shared
        by two NMOS mirrors, through a diode-connected cascode; one output feeds
        the PMOS diode that sources IXBIAS.
        """
        nmos = dict(kind="nmos", w=self.bank_w, l=self.bank_l)
        return (
            (RatioMirror(units=(2, 6, 4, 4), rows=2, **nmos), ("ibank", "IBUFR", "IBUFF", "xfeed_c"), "bank_a"),
            (RatioMirror(units=(2, 1, 1, 1), **nmos), ("ibank", "iota_c", "iboost_c", "ireplica_c"), "bank_b"),
            (RatioMirror(kind="pmos", w=self.bank_pmos_w, l=self.bank_pmos_l, units=(4, 4)), ("xfeed", "ixbias_c"),
             "bank_c"),
        )

    def bank_cascodes(self):
        """Cascodes on the bank outputs that sit far from their diode's voltage, at the current density
        of the diode-connected cascode above each input, so that every cascoded output device sits at
        its diode's voltage. The buffers' outputs sit near the NMOS diode's voltage and need none."""
        w, l = self.bank_cascode_w, self.bank_cascode_l
        nmos = [Device("ibank_cascode", "ibank_top", "ibank_top", "ibank", w, l, 4)]
        nmos += [Device(f"{port.lower()}_cascode", port, "ibank_top", f"{port.lower()}_c", w, l)
                 for port in ("IOTA", "IBOOST", "IREPLICA")]
        nmos.append(Device("xfeed_cascode", "xfeed_low", "ibank_top", "xfeed_c", w, l, 4))
        unit = (self.cascode_unit_w, self.cascode_unit_l)
        pmos = [Device("xfeed_cascode_in", "xfeed_low", "xfeed_low", "xfeed", *unit),
                Device("ixbias_cascode", "IXBIAS", "xfeed_low", "ixbias_c", *unit)]

        # while EN is low the cascodes' sources and gate sit between devices that are off: held
        switch = (self.switch_w, self.switch_l)
        nmos += [Device(f"{net}_off", net, "enb", "VSS", *switch)
                 for net in ("ibank_top", "iota_c", "iboost_c", "ireplica_c", "xfeed_c")]
        pmos += [Device(f"{net}_off", net, "EN", "VDDH", *switch) for net in ("xfeed", "xfeed_low", "ixbias_c")]
        return nmos, pmos

    def bank_rows(self):
        """The bank's rows, with the mirrors' nets and device names made the reference's own.

        Every device has its source on the left. The mirror primitive turns half of them the other way
        for symmetry, and Magic then writes those with source and drain swapped; with one such device
        first in the extracted netlist, transients stopped with too small a time step at its VSS side,
        and passed with that one device's terminals written the other way round.
        """
        rows = {"nmos": [], "pmos": []}
        for mirror, nets, prefix in self.bank():
            names = dict(zip(["IN", *mirror.outputs()], nets))
            for row in mirror.row_list():
                devices = tuple(replace(device, name=f"{prefix}_{device.name}", gate=names[device.gate],
                                        drain=names.get(device.drain, device.drain), flip=False)
                                for device in row.devices)
                rows[mirror.kind].append(replace(row, name=f"{prefix}_{row.name}", devices=devices))
        return rows

    def core(self):
        """Every MOS but pair8 in one block: NMOS rows on VSS, PMOS rows in an NWell on VDDH."""
        devices = {device.name: device for device, _, _ in self.devices()}

        def row(name, kind, names, dummies=False):
            # the halved bank copies draw only the parts that their unit counts need
            return Row(name, kind, "VSS" if kind == "nmos" else "VDDH",
                       tuple(devices[item] for item in names if item in devices), dummies=dummies,
                       well_tap=kind == "pmos")

        bank = self.bank_rows()
        bank_nmos, bank_pmos = self.bank_cascodes()
        nmos = (
            Row("pair", "nmos", "VSS", (*(devices[item] for item in (
                "pair1", "cascode1", "cascode8", "follower", "detect", "start", "start_enable", "enable_down", "sense_off",
                "drain1_off", "drain8_off", "ibank_off")),
                *bank_nmos), dummies=False),
            *bank["nmos"],
        )
        pmos = (
            row("ptat_in", "pmos", ("ptat_in", "ptat_out"), dummies=True),
            row("ptat_copy", "pmos", ("ptat_copy", "ptat_bank", "ptat_bank_upper", "ptat_bank_lower"), dummies=True),
            # the PTAT output's unit sits in the CTAT row, the shortest
            row("ctat", "pmos", ("ptat_ramp", "ctat_out", "ctat_in", "ctat_bank", "ctat_bank_upper", "ctat_bank_lower"),
                dummies=True),
            Row("cascodes", "pmos", "VDDH", (*(devices[item] for item in (
                "ptat_in_cascode", "ptat_copy_cascode", "ptat_out_cascode", "ptat_ramp_cascode", "ptat_bank_cascode",
                "ptat_bank_cascode_upper", "ptat_bank_cascode_lower", "ctat_in_cascode", "ctat_out_cascode",
                "ctat_bank_cascode", "ctat_bank_cascode_upper", "ctat_bank_cascode_lower", "ptat_off", "ctat_off",
                "precharge", "kick", "rearm_diode", "rearm", "enable_up", "pcascode_off", "ccascode_off",
                *(device.name for device, _, _ in self.inner_clamps(self.devices())))
                if item in devices), *bank_pmos), dummies=False, well_tap=True),
            *(replace(row, well_tap=True) for row in bank["pmos"]),
        )
        # the probes are ports only so that the benches can reach them by name
        ports = ("VDDH", "VSS", "EN", "ctat", "drain8", *PROBES, *BANK)
        return Block(f"{self.name}_core", ports, nmos=nmos, pmos=pmos)

    def pair(self):
        """pair8 in tiles of pair_fingers, in an isolated p-well on its source, with the NWell ring on VDDH."""
        tiles = [Device(f"pair8_{index}", "drain8", "ctat", "ptat", self.pair_w, self.pair_l, self.pair_fingers)
                 for index in range(self.ratio)]
        per_row = -(-self.ratio // self.pair_rows)
        rows = tuple(Row(f"pair8_row{index}", "nmos", "ptat", tuple(tiles[index * per_row:(index + 1) * per_row]))
                     for index in range(self.pair_rows) if tiles[index * per_row:(index + 1) * per_row])
        return Block(f"{self.name}_pair8", ("drain8", "ctat", "ptat", "VDDH", "VSS"), nmos=rows, substrate="ptat",
                     isolation=Isolation(net="VDDH", substrate="VSS"))

    def ports(self):
        return PORTS

    def r2_nodes(self):
        """The nodes of R2's strings in series, from CTAT to VSS."""
        return ["ctat"] + [f"r2_{index}" for index in range(1, self.r2_strings)] + ["VSS"]

    def netlist(self):
        self.check()
        trim = "TRIM0 TRIM1 TRIM2"
        lines = [f".subckt {self.name} {' '.join(PORTS)}"]
        for block in (self.pair(), self.core()):
            lines += block.netlist().splitlines()[1:-1]
        lines.append(f"xr1 ptat VSS {trim} VSS {self.r1.name}")
        nodes = self.r2_nodes()
        for index in range(self.r2_strings):
            lines.append(f"xr2_{index} {nodes[index]} {nodes[index + 1]} {trim} VSS {self.r2.name}")
        lines.append(f".ends {self.name}")
        return self.r1.netlist() + self.r2.netlist() + "\n".join(lines) + "\n"

    def draw(self, canvas):
        self.check()
        pair, core = self.pair(), self.core()
        r2 = self.r2.draw(canvas)
        trim = {f"TRIM{bit}": f"TRIM{bit}" for bit in range(3)}
        placed = [
            (pair.draw(canvas), {net: net for net in pair.ports}),
            (core.draw(canvas), {net: net for net in core.ports}),
            (self.r1.draw(canvas), {"PLUS": "ptat", "MINUS": "VSS", "VSS": "VSS", **trim}),
        ]
        nodes = self.r2_nodes()
        for index in range(self.r2_strings):
            placed.append((r2, {"PLUS": nodes[index], "MINUS": nodes[index + 1], "VSS": "VSS", **trim}))
        x, items = 0.0, []
        for cell, nets in placed:
            items.append(Placed(cell, x, nets))
            x += cell.dbbox().width() + CELL_GAP
        return assemble(canvas, self.name, items, PORTS, probes=PROBES)
