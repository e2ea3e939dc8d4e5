import re
from dataclasses import dataclass, field

import klayout.db as db

from ..layout import DBU, RuleError, check_grid, grid_point, snap
from .guard_ring import MAX_CLEARANCE, GuardRing, grow
from .unit import CUT_BOTTOM, GATE_BOTTOM, GATE_INSET, GATE_TOP, PAD_BOTTOM, PAD_TOP, STRIP_INSET, STRIP_WIDTH, check_size

# multi-finger geometry of the kit's nmosHV and pmosHV PCells
FINGER_SPACE = 0.38
ACTIV_END = 0.3
OUTLINE = {"nmos": (0.27, 0.52), "pmos": (0.62, 0.62)}
PMOS_IMPLANT = (0.18, 0.4)

MODELS = {"nmos": ("nmosHV", "sg13_hv_nmos"), "pmos": ("pmosHV", "sg13_hv_pmos")}

TRACK = 0.61
TRACK_SPACE = 0.3
TRACK_START = 0.2
GATE_TRACK_START = 0.4
TAP = 0.5
TGO_MARGIN = 0.27
TAP_SPACE = 0.4
ROW_SPACE = 0.6
DEVICE_GAP = 0.42
TRUNK = 0.61
MAX_GAP = 5.0
MAX_WIDTH = 5.0
MAX_FINGERS = 64
MAX_DUMMY_FINGERS = 8
MAX_GATE_LEVELS = 16
NET_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
TRUNK_SPACE = 0.3
PIN = 0.6

# Metal1 around Via1 beyond V1.c1, the upper metal around Via1 (Vn.c), and both metals
# around Via2, where a track or trunk can end at the cut (V2.c1 and M3.c1)
VIA_METAL1_ENCLOSURE = 0.055
VIA_ENCLOSURE = 0.005
VIA2_ENCLOSURE = 0.05
# Via2 arrays of more than three rows and columns (V2.b1)
VIA2_ARRAY_SPACE = 0.29
CUT = 0.19
CUT_SPACE = 0.22

# NWell around the n+ well tie and beside p+ substrate ties, both inside ThickGateOx (NW.e1, NW.f1)
WELL_MARGIN = 0.62
WELL_TIE = 0.5
WELL_CLEARANCE = 0.6
WELL_GAP = 1.0
# the farthest p+ Activ inside an NWell may lie from an n+ tie (LU.a)
LATCH_UP = 20.0
# corners of the polygon inside a circle by which substrate ties are grown for LU.b, which
# makes the check up to 20 um x (1 - cos(pi / 64)) = 0.025 um stricter than the rule (its
# corners lie on the 1 nm grid, so some stand out of the circle by under 1 nm)
ROUND_CORNERS = 64


@dataclass(frozen=True)
class Device:
    """One multi-finger hv MOS: source and drain strips alternate, the source first unless flipped."""

    name: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    fingers: int = 1
    flip: bool = False

    @property
    def pitch(self):
        return self.l + FINGER_SPACE

    @property
    def width(self):
        return self.fingers * self.pitch + ACTIV_END

    def strips(self):
        first, second = (self.drain, self.source) if self.flip else (self.source, self.drain)
        return [first if index % 2 == 0 else second for index in range(self.fingers + 1)]

    def dummy(self, body):
        return self.drain == self.gate == self.source == body

    def line(self, kind, body):
        total = round(self.w * self.fingers, 4)
        return (f"x{self.name} {self.drain} {self.gate} {self.source} {body} {MODELS[kind][1]} "
                f"w={total:g}u l={self.l:g}u ng={self.fingers}")


@dataclass(frozen=True)
class Row:
    """Devices left to right with a dummy at each end, on one body net, or without dummies if asked.

    Source and drain nets run on Metal2 tracks over the row, gate nets on
    tracks below it, and an NMOS row has a p+ tap strip under its gate tracks.
    """

    name: str
    kind: str
    body: str
    devices: tuple
    dummy_fingers: int = 1
    gap: float = DEVICE_GAP
    widths: tuple = ()
    gate_levels: int = 0
    dummies: bool = True
    well_tap: bool = False

    def placed(self):
        if not self.dummies:
            return tuple(self.devices)
        first, last = self.devices[0], self.devices[-1]
        body = self.body
        left = Device(f"{self.name}_dl", body, body, body, first.w, first.l, self.dummy_fingers)
        right = Device(f"{self.name}_dr", body, body, body, last.w, last.l, self.dummy_fingers)
        return (left, *self.devices, right)

    def check(self, kit):
        if self.kind not in MODELS:
            raise RuleError(f"row {self.name}: kind must be nmos or pmos, not {self.kind!r}")
        if not self.devices:
            raise RuleError(f"row {self.name} holds no device")
        check_grid(f"row {self.name}", "gap", self.gap)
        if not kit.rule("Act_b") - 1e-9 <= self.gap <= MAX_GAP + 1e-9:
            raise RuleError(f"row {self.name}: device gap {self.gap} um is outside {kit.rule('Act_b')} (Act.b) to {MAX_GAP:g} um")
        check_count(f"row {self.name} dummy_fingers", self.dummy_fingers, 1, MAX_DUMMY_FINGERS)
        if not isinstance(self.dummies, bool):
            raise RuleError(f"row {self.name}: dummies must be True or False, got {self.dummies!r}")
        if not isinstance(self.well_tap, bool) or self.well_tap and self.kind != "pmos":
            raise RuleError(f"row {self.name}: well_tap is True or False, and True only for a pmos row, got {self.well_tap!r}")
        check_count(f"row {self.name} gate_levels", self.gate_levels, 0, MAX_GATE_LEVELS)
        names = [device.name for device in self.placed()]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise RuleError(f"row {self.name}: device names repeat: {', '.join(repeated)}")
        for device in self.placed():
            check_count(f"device {device.name} fingers", device.fingers, 1, MAX_FINGERS)
            check_size(kit, device.w, device.l, MODELS[self.kind][0])
            for net in (device.drain, device.gate, device.source):
                check_net(net)
        carried = {net for device in self.placed() for net in device.strips()}
        for net, width in self.widths:
            if net not in carried:
                raise RuleError(f"row {self.name}: track {net} is given a width but no source or drain of the row is on it")
            check_grid(f"row {self.name}", f"track {net}", width)
            if not TRACK - 1e-9 <= width <= MAX_WIDTH + 1e-9:
                raise RuleError(f"row {self.name}: track {net} is {width} um wide, outside {TRACK} (two Via1 cuts) to {MAX_WIDTH:g} um")

    def source_nets(self):
        nets = [net for net, _ in self.widths]
        for device in self.placed():
            for net in device.strips():
                if net not in nets:
                    nets.append(net)
        return nets

    def gate_nets(self):
        nets = []
        for device in self.placed():
            if not device.dummy(self.body) and device.gate not in nets:
                nets.append(device.gate)
        return nets

    def track_width(self, net):
        return dict(self.widths).get(net, TRACK)

    def source_tracks(self):
        """Bottom and top of each source-drain track, over the devices."""
        tracks, bottom = {}, TRACK_START
        for net in self.source_nets():
            top = bottom + self.track_width(net)
            tracks[net] = (bottom, top)
            bottom = top + TRACK_SPACE
        return tracks

    def gate_tracks(self):
        tracks, top = {}, GATE_BOTTOM - GATE_TRACK_START
        for net in self.gate_nets():
            tracks[net] = (top - TRACK, top)
            top -= TRACK + TRACK_SPACE
        return tracks

    def gate_floor(self):
        """Bottom of the lowest gate track, with room for gate_levels tracks at the least."""
        levels = max(len(self.gate_nets()), self.gate_levels)
        if not levels:
            return PAD_BOTTOM
        return GATE_BOTTOM - GATE_TRACK_START - levels * (TRACK + TRACK_SPACE) + TRACK_SPACE

    def height(self):
        return max(device.w for device in self.devices)

    def tapped(self):
        return self.kind == "nmos" or self.well_tap

    def tap(self):
        """Bottom and top of the tap strip: p+ on the substrate under an NMOS row, n+ on the well under a PMOS row."""
        top = self.gate_floor() - TAP_SPACE
        return top - TAP, top

    def reach(self):
        """How far the top of the tallest device's Activ lies above the top of the row's tap strip."""
        return round(max(device.w for device in self.placed()) - self.tap()[1], 6)

    def band(self):
        """Bottom and top of everything the row draws, from its device bottom at 0."""
        bottom = min(PAD_BOTTOM - OUTLINE[self.kind][1], self.gate_floor())
        if self.tapped():
            bottom = self.tap()[0] - TGO_MARGIN
        tops = [top for _, top in self.source_tracks().values()]
        top = max([self.height() + OUTLINE[self.kind][1]] + tops)
        return bottom, top

    def length(self):
        placed = self.placed()
        return sum(device.width for device in placed) + self.gap * (len(placed) - 1)

    def netlist(self):
        return [device.line(self.kind, self.body) for device in self.placed()]


def device_activ(row, y0):
    """The Activ of each device of a row with its device bottom at y0: p+ in a PMOS row, n+ in an NMOS row."""
    found, x = [], 0.0
    for device in row.placed():
        found.append((x, y0, x + device.width, y0 + device.w))
        x += device.width + row.gap
    return found


def region_of(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.DBox(*box).to_itype(DBU))
    return region


def tap_clearance(kit):
    """The least ring clearance around NMOS rows, at which a tap strip's pSD and the ring's lie pSD.b apart."""
    return round(2 * kit.rule("pSD_c") + kit.rule("pSD_b") - min(OUTLINE["nmos"][0], TGO_MARGIN), 6)


def check_device_fields(owner, kind, name, w, l):
    """The kind, cell name and size fields that a one-kind primitive takes, before its rows are checked."""
    if not isinstance(kind, str) or kind not in MODELS:
        raise RuleError(f"{owner} kind must be nmos or pmos, not {kind!r}")
    if not isinstance(name, str) or not NET_NAME.match(name):
        raise RuleError(f"{owner} cell name {name!r} must be a letter followed by letters, digits or underscores")
    for field_name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"{owner} {field_name} must be a number of microns, got {value!r}")

def check_positive(owner, instance, labels):
    """Refuses any of the named fields that is not a whole number of at least 1."""
    for label in labels:
        value = getattr(instance, label)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise RuleError(f"{owner} {label} must be a positive whole number, got {value!r}")


def check_count(name, value, least, most):
    if isinstance(value, bool) or not isinstance(value, int) or not least <= value <= most:
        raise RuleError(f"{name} must be a whole number from {least} to {most}, got {value!r}")


def check_net(net):
    if not isinstance(net, str) or not NET_NAME.match(net):
        raise RuleError(f"net name {net!r} must be a letter followed by letters, digits or underscores")


@dataclass
class Track:
    net: str
    bottom: float
    top: float
    left: float
    right: float


def stack(canvas, cell, rows, y, tracks, outlines):
    """Draws rows upward from y; returns each row's device bottom and the next free y."""
    positions = []
    for row in rows:
        bottom, top = row.band()
        y0 = y - bottom
        row_tracks, outline = draw_row(canvas, cell, row, y0)
        tracks += row_tracks
        outlines.append(outline)
        positions.append(y0)
        y = y0 + top + ROW_SPACE
    return positions, y


def via_column(canvas, cell, layer, x, bottom, top, metal1=True):
    """A column of cuts centred on the grid point nearest x across a horizontal track,
    with a Metal1 pad for Via1."""
    # a centre halfway between grid points puts both edges of the column's
    # window off the grid, and no cut fits once they are rounded
    x = grid_point(x)
    half = CUT / 2 + VIA_ENCLOSURE
    cuts = canvas.cuts(cell, layer, x - half, bottom, x + half, top, CUT, CUT_SPACE, VIA_ENCLOSURE)
    if not cuts:
        raise RuleError(f"no {layer} cut fits between {bottom:g} and {top:g} um")
    if metal1:
        low, high = min(cut.bottom for cut in cuts), max(cut.top for cut in cuts)
        enclosure = VIA_METAL1_ENCLOSURE
        canvas.box(cell, "Metal1", x - CUT / 2 - enclosure, low - enclosure, x + CUT / 2 + enclosure, high + enclosure)
        return low - enclosure, high + enclosure
    return None


def draw_row(canvas, cell, row, y0):
    """Draws a row with its device bottom at y0 and returns its tracks and outline."""
    pcell_name = MODELS[row.kind][0]
    sources, gates = row.source_tracks(), row.gate_tracks()
    spans = {}
    outline_x, outline_y = OUTLINE[row.kind]
    x = 0.0
    for device in row.placed():
        pcell = canvas.pcell(pcell_name, w=f"{round(device.w * device.fingers, 4):g}u", l=f"{device.l:g}u",
                             ng=device.fingers)
        canvas.place(cell, pcell, x, y0)

        # one poly bar joins the fingers below the Activ
        gate_left = x + GATE_INSET
        gate_right = gate_left + (device.fingers - 1) * device.pitch + device.l
        canvas.box(cell, "GatPoly", gate_left, y0 + PAD_BOTTOM, gate_right, y0 + PAD_TOP)
        canvas.cuts(cell, "Cont", gate_left, y0 + CUT_BOTTOM - 0.07, gate_right, y0 + CUT_BOTTOM + 0.23, 0.16, 0.18, 0.07)
        canvas.box(cell, "Metal1", gate_left, y0 + GATE_BOTTOM, gate_right, y0 + GATE_TOP)

        strip_xs = [x + STRIP_INSET + index * device.pitch for index in range(device.fingers + 1)]
        if device.dummy(row.body):
            canvas.box(cell, "Metal1", strip_xs[0], y0 + GATE_BOTTOM, strip_xs[-1] + STRIP_WIDTH, y0 + GATE_TOP)
            for strip in strip_xs:
                canvas.box(cell, "Metal1", strip, y0 + GATE_TOP, strip + STRIP_WIDTH, y0)
        else:
            centre = grid_point((gate_left + gate_right) / 2)
            low, high = gates[device.gate]
            pad = via_column(canvas, cell, "Via1", centre, y0 + low, y0 + high)
            canvas.box(cell, "Metal1", centre - 0.15, pad[0], centre + 0.15, y0 + GATE_TOP)
            spans.setdefault(("gate", device.gate), []).append(centre)

        for strip, net in zip(strip_xs, device.strips()):
            centre = strip + STRIP_WIDTH / 2
            low, high = sources[net]
            pad = via_column(canvas, cell, "Via1", centre, y0 + low, y0 + high)
            if pad[1] > y0 + device.w:
                canvas.box(cell, "Metal1", strip, y0 + device.w - 0.1, strip + STRIP_WIDTH, pad[1])
            spans.setdefault(("source", net), []).append(centre)
        x += device.width + row.gap

    # one implant over the row, because the PCells' own pSD boxes lie closer than pSD.b
    if row.kind == "pmos":
        psd_x, psd_y = PMOS_IMPLANT
        canvas.box(cell, "pSD", -psd_x, y0 - psd_y, row.length() + psd_x, y0 + row.height() + psd_y)

    tracks = []
    for (side, net), xs in spans.items():
        low, high = (sources if side == "source" else gates)[net]
        tracks.append(Track(net, y0 + low, y0 + high, min(xs) - 0.3, max(xs) + 0.3))
    bottom, top = row.band()
    outline = (-outline_x, y0 + bottom, row.length() + outline_x, y0 + top)
    return tracks, outline


@dataclass(frozen=True)
class Block:
    """NMOS rows inside a p+ guard ring, and PMOS rows above them in an NWell with an n+ tie ring.

    Every net that has more than one track, or is a port, gets a Metal3 trunk
    over the rows, and each port is a pin at the top of its trunk.
    """

    name: str
    ports: tuple
    nmos: tuple
    pmos: tuple = ()
    substrate: str = "VSS"
    well: str = "VDDH"
    trunks: tuple = ()
    ring: GuardRing = field(default_factory=lambda: GuardRing(clearance=0.65))
    isolation: object = None

    def check(self, kit):
        rows = self.nmos + self.pmos
        if not self.nmos and not self.pmos:
            raise RuleError(f"block {self.name} holds no row")
        for row in rows:
            row.check(kit)
        names = [device.name for row in rows for device in row.placed()]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise RuleError(f"block {self.name}: device names repeat: {', '.join(repeated)}")
        for row in self.nmos:
            if row.kind != "nmos" or row.body != self.substrate:
                raise RuleError(f"row {row.name} inside the p+ ring must be nmos on {self.substrate}")
        for row in self.pmos:
            if row.kind != "pmos" or row.body != self.well:
                raise RuleError(f"row {row.name} inside the NWell must be pmos on {self.well}")
        for net, width in self.trunks:
            if net not in self.nets():
                raise RuleError(f"block {self.name}: trunk {net} is given a width but no device is on it")
            check_grid(f"block {self.name}", f"trunk {net}", width)
            if not TRUNK - 1e-9 <= width <= MAX_WIDTH + 1e-9:
                raise RuleError(f"block {self.name}: trunk {net} is {width} um wide, outside {TRUNK} to {MAX_WIDTH:g} um")
        if len(set(self.ports)) != len(self.ports):
            raise RuleError(f"block {self.name}: ports repeat in {' '.join(self.ports)}")
        missing = [port for port in self.ports if port not in self.nets()]
        if missing:
            raise RuleError(f"block {self.name}: ports {', '.join(missing)} reach no device")
        if self.ring.clearance < WELL_MARGIN - 1e-9 and self.pmos:
            raise RuleError(f"block {self.name}: ring clearance must be at least {WELL_MARGIN} um beside an NWell (NW.f1)")
        self.ring.check(kit)
        if self.isolation is not None:
            if self.pmos:
                raise RuleError(f"block {self.name}: only NMOS rows can be isolated")
            self.isolation.check(kit)
            inner = {self.substrate} | {net for row in self.nmos for device in row.placed()
                                        for net in (device.drain, device.gate, device.source)}
            for net in (self.isolation.net, self.isolation.substrate):
                check_net(net)
                if net in inner or self.isolation.net == self.isolation.substrate:
                    raise RuleError(f"block {self.name}: isolation net {net} must differ from every other net")
        least = tap_clearance(kit)
        if self.ring.clearance < least - 1e-9 and self.nmos:
            raise RuleError(f"block {self.name}: ring clearance {self.ring.clearance} um is outside {least:g} to "
                            f"{MAX_CLEARANCE:g} um around NMOS rows, whose tap strips would bring their pSD closer "
                            "to the ring's than pSD.b")

    def check_latch_up(self, rows_box, positions):
        """Refuses PMOS rows whose p+ lies farther from an n+ tie than LU.a allows: the tie ring
        around the rows, and the tap strips of tapped rows.

        The kit's deck grows the ties by LU.a with square corners and flags the p+
        left outside, so the check does the same with each device's p+. A strip
        reaches as far past its end as it does across.
        """
        inner = grow(rows_box, WELL_CLEARANCE)
        strips = [(0.0, y0 + row.tap()[0], row.length(), y0 + row.tap()[1])
                  for row, y0 in zip(self.pmos, positions) if row.well_tap]

        def beyond(distance):
            far = grow(inner, -distance)
            if far[2] <= far[0] or far[3] <= far[1]:
                return db.Region()
            return region_of([far]) - region_of([grow(strip, distance) for strip in strips])

        reach = beyond(LATCH_UP)
        for row, y0 in zip(self.pmos, positions):
            devices = region_of(device_activ(row, y0))
            if (devices & reach).is_empty():
                continue
            low, high = LATCH_UP, max(inner[2] - inner[0], inner[3] - inner[1]) / 2
            while high - low > 0.01:
                middle = (low + high) / 2
                low, high = (low, middle) if (devices & beyond(middle)).is_empty() else (middle, high)
            raise RuleError(f"block {self.name}: p+ of row {row.name} lies {low:.1f} um from the nearest "
                            f"n+ tie, more than {LATCH_UP:g} um (LU.a); give a row between a well_tap")

    def check_substrate_ties(self, kit, ties, positions):
        """Refuses NMOS rows whose n+ lies farther from a substrate tie than LU.b allows, and names
        the row with the farthest n+. The ties are the p+ boxes given (the ring's sides and the
        tap strips), and every part of each device's Activ is measured straight across to the
        nearest one: the ties are grown by a polygon of ROUND_CORNERS corners inside the circle.
        """
        limit = kit.rule("LU_b")
        if len(positions) != len(self.nmos):
            raise RuleError(f"block {self.name}: {len(positions)} row positions for {len(self.nmos)} NMOS rows")
        if self.nmos and not ties:
            raise RuleError(f"block {self.name}: no substrate tie is drawn for its NMOS rows (LU.b)")
        tied = region_of(ties)

        def beyond(devices, distance):
            # the boxes grown one by one, because growing and merging a closed ring is slow
            radius = round(distance / DBU)
            circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), ROUND_CORNERS)
            for tie in tied.each():
                devices = devices - db.Region(tie.minkowski_sum(circle, False))
            return not devices.is_empty()

        worst = None
        for row, y0 in zip(self.nmos, positions):
            devices = region_of(device_activ(row, y0))
            if not beyond(devices, limit):
                continue
            box = (devices + tied).bbox()
            low, high = limit, limit + (box.width() + box.height()) * DBU
            while high - low > 0.002:
                middle = (low + high) / 2
                low, high = (middle, high) if beyond(devices, middle) else (low, middle)
            if worst is None or low + high > 2 * worst[0]:
                worst = ((low + high) / 2, row.name)
        if worst is not None:
            raise RuleError(f"block {self.name}: n+ of row {worst[1]} lies {worst[0]:.2f} um from the nearest "
                            f"substrate tie, more than {limit:g} um (LU.b)")

    def nets(self):
        nets = {self.substrate}
        if self.pmos:
            nets.add(self.well)
        if self.isolation is not None:
            nets.update((self.isolation.net, self.isolation.substrate))
        for row in self.nmos + self.pmos:
            for device in row.placed():
                nets.update((device.drain, device.gate, device.source))
        return nets

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for row in self.nmos + self.pmos:
            lines += row.netlist()
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def draw(self, canvas):
        kit = canvas.kit
        self.check(kit)
        cell = canvas.cell(self.name)
        tracks, outlines = [], []

        positions, y = stack(canvas, cell, self.nmos, 0.0, tracks, outlines)
        taps = list(zip(self.nmos, positions))
        strips = [(0.0, y0 + row.tap()[0], row.length(), y0 + row.tap()[1]) for row, y0 in taps]
        # a top row whose n+ reaches past LU.b from its own strip gets a second strip above it,
        # where the next row's strip would lie, because nothing above it (the NWell of the PMOS
        # rows, say) ties the substrate
        if self.nmos and self.nmos[-1].reach() > kit.rule("LU_b") + 1e-9:
            top_row = self.nmos[-1]
            bottom = y + TGO_MARGIN
            strips.append((0.0, bottom, top_row.length(), bottom + TAP))
            outlines.append((-OUTLINE["nmos"][0], y, top_row.length() + OUTLINE["nmos"][0], bottom + TAP + TGO_MARGIN))
            y = bottom + TAP + TGO_MARGIN + ROW_SPACE

        if self.pmos:
            inner_bottom = y - ROW_SPACE + WELL_GAP + WELL_MARGIN + WELL_TIE
            pmos_outlines = []
            pmos_positions, y = stack(canvas, cell, self.pmos, inner_bottom + WELL_CLEARANCE, tracks, pmos_outlines)
            rows_box = (
                min(box[0] for box in pmos_outlines), inner_bottom + WELL_CLEARANCE,
                max(box[2] for box in pmos_outlines), y - ROW_SPACE,
            )
            self.check_latch_up(rows_box, pmos_positions)
            ring = GuardRing(width=WELL_TIE, clearance=WELL_CLEARANCE, net=self.well, kind="n")
            tie_outer = ring.enclose(canvas, cell, rows_box, label=False)
            # n+ tap strips under tapped PMOS rows, joined to the tie ring on Metal1
            for row, y0 in zip(self.pmos, pmos_positions):
                if row.well_tap:
                    low, high = row.tap()
                    canvas.box(cell, "Activ", 0.0, y0 + low, row.length(), y0 + high)
                    canvas.cuts(cell, "Cont", 0.0, y0 + low, row.length(), y0 + high, kit.rule("Cnt_a"),
                                kit.rule("Cnt_b"), kit.rule("Cnt_c"))
                    canvas.box(cell, "Metal1", rows_box[0] - WELL_CLEARANCE - 0.05, y0 + low,
                               rows_box[2] + WELL_CLEARANCE + 0.05, y0 + high)
            via_column(canvas, cell, "Via1", tie_outer[0] + WELL_TIE / 2, tie_outer[1], tie_outer[1] + WELL_TIE,
                       metal1=False)
            tracks.append(Track(self.well, tie_outer[1], tie_outer[1] + WELL_TIE, tie_outer[0], tie_outer[0] + WELL_TIE))
            well_box = grow(tie_outer, WELL_MARGIN)
            canvas.box(cell, "NWell", *well_box)
            outlines.append(well_box)

        core = (
            min(box[0] for box in outlines), min(box[1] for box in outlines),
            max(box[2] for box in outlines), max(box[3] for box in outlines),
        )
        canvas.box(cell, "ThickGateOx", *core)
        outer = self.ring.enclose(canvas, cell, core, label=False)
        inner = grow(core, self.ring.clearance)

        # p+ tap strips keep every NMOS within the latch-up distance of a substrate tie
        for left, bottom, right, top in strips:
            canvas.box(cell, "Activ", left, bottom, right, top)
            canvas.box(cell, "pSD", left - kit.rule("pSD_c"), bottom - kit.rule("pSD_c"),
                       right + kit.rule("pSD_c"), top + kit.rule("pSD_c"))
            canvas.cuts(cell, "Cont", left, bottom, right, top, kit.rule("Cnt_a"), kit.rule("Cnt_b"), kit.rule("Cnt_c"))
            canvas.box(cell, "Metal1", inner[0] - 0.05, bottom, inner[2] + 0.05, top)
        ring_sides = [
            (outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
            (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3]),
        ]
        self.check_substrate_ties(kit, strips + ring_sides, [y0 for _, y0 in taps])

        # the substrate ring meets its trunk at its bottom left corner
        width = self.ring.width
        via_column(canvas, cell, "Via1", outer[0] + width / 2, outer[1], outer[1] + width, metal1=False)
        tracks.append(Track(self.substrate, outer[1], outer[1] + width, outer[0], outer[0] + width))
        if self.isolation is not None:
            outer = self.isolation.enclose(canvas, cell, outer, tracks)

        self.route(canvas, cell, tracks, outer)
        return cell

    def route(self, canvas, cell, tracks, outer):
        """Places one Metal3 trunk for each net that needs one, over the rows near the middle
        of its tracks, and runs each of the net's tracks to it."""
        counts = {}
        for track in tracks:
            counts[track.net] = counts.get(track.net, 0) + 1
        trunked = list(self.ports)
        trunked += sorted(net for net, count in counts.items() if count > 1 and net not in trunked)
        widths = dict(self.trunks)

        wanted = {}
        for net in trunked:
            centres = sorted((track.left + track.right) / 2 for track in tracks if track.net == net)
            middle = len(centres) // 2
            wanted[net] = centres[middle] if len(centres) % 2 else (centres[middle - 1] + centres[middle]) / 2
        positions, edge = {}, None
        for net in sorted(trunked, key=lambda name: (wanted[name], name)):
            width = widths.get(net, TRUNK)
            left = snap(wanted[net] - width / 2)
            if edge is not None:
                left = max(left, edge + TRUNK_SPACE)
            positions[net] = (left, left + width)
            edge = left + width

        top = outer[3]
        for net in trunked:
            left, right = positions[net]
            own = [track for track in tracks if track.net == net]
            low = min(track.bottom for track in own)
            high = top if net in self.ports else max(track.top for track in own)
            canvas.box(cell, "Metal3", left, low, right, high)
            for track in own:
                track.left, track.right = min(track.left, left), max(track.right, right)
                canvas.cuts(cell, "Via2", left, track.bottom, right, track.top, CUT, VIA2_ARRAY_SPACE, VIA2_ENCLOSURE)
            if net in self.ports:
                canvas.pin(cell, "Metal3", net, left, top - PIN, right, top)

        for track in tracks:
            canvas.box(cell, "Metal2", track.left, track.bottom, track.right, track.top)
