from dataclasses import dataclass, field

import klayout.db as db

from ..layout import RuleError, check_grid, snap
from .guard_ring import GuardRing
from .rows import CUT, TRACK, TRACK_SPACE, VIA2_ARRAY_SPACE, VIA2_ENCLOSURE, Block, Device, Row, check_count, via_column
from .unit import micron

MODEL = "rppd"

# heads that the kit's rppd PCell draws with b = 0: poly, contact bar and Metal1 beyond each end of the body
HEAD = 0.43
HEAD_METAL = (0.13, 0.43)
HEAD_INSET = 0.02
# pSD and EXTBlock beyond the heads, SalBlock beside the body (Rppd.b, Rppd.d, Sal.c)
IMPLANT_END = 0.18
IMPLANT_SIDE = 0.2

MAX_WIDTH = 10.0
MAX_LENGTH = 100.0
MAX_SPACE = 5.0
MAX_SEGMENTS = 64
MAX_BITS = 3
MAX_RATIO = 8
MAX_RATIO_SEGMENTS = 8

STRAP = 0.3
TRACK_GAP = 0.4
RING_GAP = 1.0
# EXTBlock to the ring's pSD (EXTB.c) plus the ring implant inside its Activ (pSD.c)
MIN_CLEARANCE = 0.5

SWITCH = (10.0, 0.45)


@dataclass(frozen=True)
class Resistor:
    """rppd segments of one width and length, side by side and joined in series on Metal1.

    With ratio = 0 there is one string, PLUS to MINUS, of segments plus the
    trim groups of 1, 2, 4 segments for bits 0, 1, 2 at the MINUS end. Each trim
    bit turns on an hv NMOS that bypasses its group, so the string holds
    segments + 7 - code segments. With ratio = k there are two strings, B of
    segments and A of k times as many, interleaved about one centre. A dummy
    segment with both ends on VSS closes each end of the row, and a p+ ring
    on VSS encloses it.
    """

    w: float = 0.5
    l: float = 20.975
    segments: int = 14
    bits: int = 3
    ratio: int = 0
    space: float = 0.3
    switch_w: float = SWITCH[0]
    switch_l: float = SWITCH[1]
    ring: GuardRing = field(default_factory=lambda: GuardRing(clearance=0.6))
    name: str = "resistor"

    # parameters

    def check(self, kit):
        min_w, min_l = micron(kit.rules["rppd_minW"]), micron(kit.rules["rppd_minL"])
        min_space = kit.rule("Gat_b")
        for label, value in (("w", self.w), ("l", self.l), ("space", self.space)):
            check_grid("resistor", label, value)
        for label, value, least, most, reason in (
            ("w", self.w, min_w, MAX_WIDTH, "rppd_minW"),
            ("l", self.l, min_l, MAX_LENGTH, "rppd_minL"),
            ("space", self.space, min_space, MAX_SPACE, "Gat.b"),
        ):
            if not least - 1e-9 <= value <= most + 1e-9:
                raise RuleError(f"resistor {label} = {value:g} um is outside {least:g} ({reason}) to {most:g} um")
        check_count("resistor ratio", self.ratio, 0, MAX_RATIO)
        if self.ratio:
            check_count("resistor segments of string B", self.segments, 1, MAX_RATIO_SEGMENTS)
            if self.bits:
                raise RuleError(f"resistor bits must be 0 with two ratioed strings, got {self.bits!r}")
            if self.segments % 2 and self.ratio % 2:
                raise RuleError(f"resistor strings of {self.segments * self.ratio} and {self.segments} segments "
                                "cannot share a centre: make segments or ratio even")
        else:
            check_count("resistor bits", self.bits, 0, MAX_BITS)
            most = MAX_SEGMENTS - (2 ** self.bits - 1)
            check_count(f"resistor segments with {self.bits} trim bits", self.segments, 1, most)
        if self.ring.clearance < MIN_CLEARANCE - 1e-9:
            raise RuleError(f"resistor ring clearance {self.ring.clearance:g} um is below {MIN_CLEARANCE:g} um "
                            "(EXTB.c beyond the ring's pSD)")
        self.ring.check(kit)
        if self.bits:
            self.switches().check(kit)

    # the strings

    def order(self):
        """The row left to right: D for a dummy, A or B for a segment of that string."""
        if not self.ratio:
            return ["D"] + ["A"] * self.count() + ["D"]
        counts = {"A": self.ratio * self.segments, "B": self.segments}
        total = counts["A"] + counts["B"]
        half = total // 2
        spread = counts["B"] // 2
        left = ["A"] * half
        for index in range(spread):
            left[int((index + 0.5) * half / spread)] = "B"
        middle = [] if total % 2 == 0 else ["B" if counts["B"] % 2 else "A"]
        return ["D"] + left + middle + left[::-1] + ["D"]

    def count(self):
        """Segments of the main string, trim groups included."""
        return self.segments + 2 ** self.bits - 1

    def strings(self):
        """Each string's segment positions in the row, in the order of its nodes, and its node names."""
        order = self.order()
        if not self.ratio:
            positions = [index for index, role in enumerate(order) if role == "A"]
            nodes = ["MINUS"] + [f"N{index}" for index in range(1, len(positions))] + ["PLUS"]
            for bit in range(self.bits):
                nodes[2 ** (bit + 1) - 1] = f"T{bit + 1}"
            return {"": (positions, nodes)}
        strings = {}
        for string in ("A", "B"):
            positions = [index for index, role in enumerate(order) if role == string]
            nodes = [f"MINUS{string}"] + [f"{string}{index}" for index in range(1, len(positions))] + [f"PLUS{string}"]
            strings[string] = (positions, nodes)
        return strings

    def ports(self):
        if self.ratio:
            return ("PLUSA", "MINUSA", "PLUSB", "MINUSB", "VSS")
        return ("PLUS", "MINUS", *(f"TRIM{bit}" for bit in range(self.bits)), "VSS")

    def switches(self):
        """The bypass switches in one hv NMOS row, bit b across trim node T(b) to T(b + 1)."""
        _, nodes = self.strings()[""]
        taps = [nodes[2 ** bit - 1] for bit in range(self.bits + 1)]
        devices = tuple(Device(f"s{bit}", taps[bit + 1], f"TRIM{bit}", taps[bit], self.switch_w, self.switch_l)
                        for bit in range(self.bits))
        row = Row("trim", "nmos", "VSS", devices)
        ports = (*taps, *(f"TRIM{bit}" for bit in range(self.bits)), "VSS")
        return Block(f"{self.name}_switches", ports, nmos=(row,))

    def size(self):
        return f"w={self.w:g}u l={self.l:g}u"

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        segments = {}
        for string, (positions, nodes) in self.strings().items():
            for index, position in enumerate(positions):
                segments[position] = f"xr{string.lower()}{index} {nodes[index + 1]} {nodes[index]}"
        for position, role in enumerate(self.order()):
            ends = segments.get(position, f"xd{position} VSS VSS")
            lines.append(f"{ends} VSS {MODEL} {self.size()}")
        if self.bits:
            lines += self.switches().nmos[0].netlist()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # layout

    def pitch(self):
        return self.w + self.space

    def draw(self, canvas):
        kit = canvas.kit
        self.check(kit)
        cell = canvas.cell(self.name)
        segment = canvas.pcell("rppd", w=f"{self.w:g}u", l=f"{self.l:g}u", b=0, ps="0.18u")
        order = self.order()
        pitch = self.pitch()
        for index in range(len(order)):
            canvas.place(cell, segment, index * pitch, 0.0)

        # one implant, salicide block and EXTBlock over the row, so any legal space between segments leaves no notch
        right = (len(order) - 1) * pitch + self.w
        ends = HEAD + IMPLANT_END
        canvas.box(cell, "pSD", -IMPLANT_SIDE, -ends, right + IMPLANT_SIDE, self.l + ends)
        canvas.box(cell, "EXTBlock", -IMPLANT_SIDE, -ends, right + IMPLANT_SIDE, self.l + ends)
        canvas.box(cell, "SalBlock", -IMPLANT_SIDE, 0.0, right + IMPLANT_SIDE, self.l)

        # joins: neighbours on Metal1, the others on Metal2 tracks above or below the row
        wires = {"top": [], "bottom": []}
        pins = []
        for positions, nodes in self.strings().values():
            for index, node in enumerate(nodes):
                ends_here = []
                if index > 0:
                    ends_here.append((positions[index - 1], self.node_side(index)))
                if index < len(positions):
                    ends_here.append((positions[index], self.node_side(index)))
                if len(ends_here) == 1:
                    pins.append((node, *ends_here[0]))
                    continue
                (first, side), (second, _) = ends_here
                if abs(second - first) == 1:
                    low, high = self.head_metal(side)
                    left, right_edge = sorted((first, second))
                    canvas.box(cell, "Metal1", left * pitch + HEAD_INSET, low, right_edge * pitch + self.w - HEAD_INSET, high)
                else:
                    wires[side].append((node, [self.centre(first), self.centre(second)], []))

        for node, position, side in pins:
            low, high = self.head_metal(side)
            x = position * pitch
            canvas.pin(cell, "Metal1", node, x + HEAD_INSET, low, x + self.w - HEAD_INSET, high)

        # trim taps reach the switch block on Metal2 tracks and Metal3 trunks
        trunks, block = {}, None
        if self.bits:
            block = self.switches()
            block_cell, trunk_pins = self.draw_block(canvas, block)
            box = block_cell.dbbox()
            dx = snap(right / 2 - (box.left + box.right) / 2)
            positions, nodes = self.strings()[""]
            for net in block.ports:
                if net in nodes:
                    index = nodes.index(net)
                    trunk = (trunk_pins[net].left + trunk_pins[net].right) / 2 + dx
                    wires[self.node_side(index)].append((net, [self.centre(positions[index])], [trunk]))
                    trunks[net] = None

        levels = {side: self.assign(spans) for side, spans in wires.items()}
        top_tracks = self.l + HEAD + TRACK_GAP
        bottom_tracks = -HEAD - TRACK_GAP
        counts = {side: 1 + max((level for *_, level in placed), default=-1) for side, placed in levels.items()}
        top = top_tracks + counts["top"] * (TRACK + TRACK_SPACE) - TRACK_SPACE if counts["top"] else self.l + ends
        bottom = bottom_tracks - counts["bottom"] * (TRACK + TRACK_SPACE) + TRACK_SPACE if counts["bottom"] else -ends

        core = (-IMPLANT_SIDE, min(bottom, -ends), right + IMPLANT_SIDE, max(top, self.l + ends))
        if block is not None:
            # mirrored, so that the block's port trunks end at its bottom, toward the row
            base = core[3] + self.ring.clearance + self.ring.width + RING_GAP
            dy = snap(base + box.top)
            cell.insert(db.DCellInstArray(block_cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(dx, dy))))
            placed_pins = {net: db.DBox(area.left + dx, dy - area.top, area.right + dx, dy - area.bottom)
                           for net, area in trunk_pins.items()}
            for net in trunks:
                trunks[net] = placed_pins[net]

        outer = self.ring.enclose(canvas, cell, core, label=True)
        inner_left, inner_right = core[0] - self.ring.clearance, core[2] + self.ring.clearance

        # dummies: both heads strapped over the body and tied to the ring
        for index in (index for index, role in enumerate(order) if role == "D"):
            x = index * pitch
            centre = x + self.w / 2
            low, high = self.head_metal("bottom")
            canvas.box(cell, "Metal1", centre - STRAP / 2, low, centre + STRAP / 2, self.head_metal("top")[1])
            if index == 0:
                canvas.box(cell, "Metal1", inner_left - 0.05, low, x + self.w - HEAD_INSET, high)
            elif index == len(order) - 1:
                canvas.box(cell, "Metal1", x + HEAD_INSET, low, inner_right + 0.05, high)

        for side, placed in levels.items():
            for net, xs, _, level in placed:
                if side == "top":
                    track_bottom = top_tracks + level * (TRACK + TRACK_SPACE)
                else:
                    track_bottom = bottom_tracks - level * (TRACK + TRACK_SPACE) - TRACK
                track_top = track_bottom + TRACK
                low, high = self.head_metal(side)
                for x in xs:
                    pad = via_column(canvas, cell, "Via1", x, track_bottom, track_top)
                    if side == "top":
                        canvas.box(cell, "Metal1", x - STRAP / 2, low, x + STRAP / 2, pad[1])
                    else:
                        canvas.box(cell, "Metal1", x - STRAP / 2, pad[0], x + STRAP / 2, high)
                left, right_edge = min(xs) - 0.3, max(xs) + 0.3
                if net in trunks and trunks[net] is not None:
                    pin = trunks[net]
                    left, right_edge = min(left, pin.left), max(right_edge, pin.right)
                    canvas.cuts(cell, "Via2", pin.left, track_bottom, pin.right, track_top, CUT, VIA2_ARRAY_SPACE,
                                VIA2_ENCLOSURE)
                    canvas.box(cell, "Metal3", pin.left, track_bottom, pin.right, pin.bottom)
                canvas.box(cell, "Metal2", left, track_bottom, right_edge, track_top)

        if block is not None:
            # the block's VSS trunk lands on the top of the ring
            pin = placed_pins["VSS"]
            ring_bottom = outer[3] - self.ring.width
            via_column(canvas, cell, "Via1", (pin.left + pin.right) / 2, ring_bottom, outer[3], metal1=False)
            canvas.box(cell, "Metal2", pin.left, ring_bottom, pin.right, outer[3])
            canvas.cuts(cell, "Via2", pin.left, ring_bottom, pin.right, outer[3], CUT, VIA2_ARRAY_SPACE, VIA2_ENCLOSURE)
            canvas.box(cell, "Metal3", pin.left, ring_bottom, pin.right, pin.bottom)
        return cell

    def node_side(self, index):
        """Node k of a string joins its segments k - 1 and k at the bottom for even k and at the top for odd k."""
        return "top" if index % 2 else "bottom"

    def head_metal(self, side):
        low, high = HEAD_METAL
        return (self.l + low, self.l + high) if side == "top" else (-high, -low)

    def centre(self, position):
        return position * self.pitch() + self.w / 2

    @staticmethod
    def assign(spans):
        """Track levels for horizontal wires, the lowest level free over each wire's reach."""
        placed = []
        for net, heads, others in spans:
            xs = heads + others
            reach = (min(xs) - 0.3 - TRACK_SPACE, max(xs) + 0.3 + TRACK_SPACE)
            level = 0
            while any(other == level and not (reach[1] < lo or hi < reach[0]) for _, lo, hi, other in placed):
                level += 1
            placed.append((net, reach[0], reach[1], level))
        return [(*span, level) for span, (_, _, _, level) in zip(spans, placed)]

    def draw_block(self, canvas, block):
        """Draws the switch block and returns it with the Metal3 pin of each port trunk.

        Only the cell's own ports keep their labels.
        """
        block_cell = block.draw(canvas)
        keep = set(self.ports())
        texts = block_cell.shapes(canvas.index("Metal3", "text"))
        pin_shapes = block_cell.shapes(canvas.index("Metal3", "pin"))
        ends = {}
        for label in list(texts.each()):
            net, point = label.text.string, label.dtext.position()
            ends[net] = next(shape.dbbox() for shape in pin_shapes.each() if shape.dbbox().contains(point))
            if net not in keep:
                texts.erase(label)
        for shape in list(pin_shapes.each()):
            if not any(shape.dbbox() == ends[net] for net in keep if net in ends):
                pin_shapes.erase(shape)
        return block_cell, ends
